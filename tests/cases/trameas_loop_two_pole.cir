* trameas test: a two-pole loop broken where capacitance loads both sides.
* Ideal elements: this checks the measurement, not the macro.
*
*   Gota: OTA, gm from SUM (its negative input) into node A
*   C1:   the OTA output's capacitance, on A
*   break between A and B: Vinj (series voltage) + Iinj (shunt current)
*         + Vfb (0 V ammeter), the probe of tools/trameas/loopgain.py
*   C2:   the cascode gate load, on B
*   Ef, Rf, Cf: unity-gain follower from B to SUM with its pole at fp
*
* True loop: T = gm / (s (C1 + C2)) * 1 / (1 + s / (2 pi fp)).
* Placeholders @NAME@ are filled in by tests/test_trameas_loop.py.
.param gm=@GM@ c1=@C1@ c2=@C2@ fp=@FP@ rf=1k

Gota a 0 sum 0 {gm}
C1   a 0 {c1}
Vinj a x DC 0 AC 1
Iinj 0 x DC 0 AC 0
Vfb  x b DC 0
C2   b 0 {c2}
Ef   f 0 b 0 1
Rf   f sum {rf}
Cf   sum 0 {1/(6.283185307179586*fp*rf)}

.control
set wr_singlescale
set wr_vecnames
* run 1 (plot ac1): series voltage injection
ac dec 20 1k @FSTOP@
* run 2 (plot ac2): shunt current injection at the same point
alter Vinj ac = 0
alter Iinj ac = 1
ac dec 20 1k @FSTOP@
let vfwd = ac1.v(x)
let vret = ac1.v(a)
let ifwd = i(vfb)
let iret = i(vinj)
wrdata loop.txt real(vfwd) imag(vfwd) real(vret) imag(vret) real(ifwd) imag(ifwd) real(iret) imag(iret)
.endc
.end
