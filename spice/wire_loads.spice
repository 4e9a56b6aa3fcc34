.subckt wire_loads vg vx sum vgc vdump vddf vbc go_msb gd_msb iout vss

* estimated wiring
* These ideal capacitors stand for wires until the blocks are drawn. Each is its length at
* about 0.1 fF/um (Metal2 or Metal3 over substrate) plus vias. The gate line and the drain
* buses inside the unit array come with its extraction.
Cvx vx vss 50f        $ gate-line diode drain to the ota input, ~400 um
Csum sum vss 150f     $ eight switch drains to moc's source and the ota input, ~1.2 mm
Cvgc vgc vss 30f      $ ota output to moc's gate, ~250 um
Cvdump vdump vss 100f $ replica level to eight drivers, ~1 mm
Cvddf vddf vss 100f   $ filtered level to eight drivers, ~1 mm
Cvbc vbc vss 50f      $ cascode bias to four cascodes, ~400 um
Cgo go_msb vss 20f    $ msb output-side gate, driver to switch, ~150 um
Cgd gd_msb vss 20f    $ msb dump-side gate, ~150 um
Ciout iout vss 50f    $ iout to the pin, ~400 um
.ends wire_loads
