* try: scratch bring-up of trasink_core, awake, codes through the latches
.include spice/trasink_core.spice
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Iref 0 iref 2u
Rref iref 0 50meg
Cref iref 0 2p
XLD ld ld vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
XCL ld vdd cap_cmim w=36.5u l=36.5u
Vmeas ld iout 0
Von con 0 {vdd}
Voff coff 0 0
XBen en_bias con vdd 0 sg13g2_buf_1
XBbo boost coff vdd 0 sg13g2_buf_1
XBlo en_loop con vdd 0 sg13g2_buf_1
XBrc rel_clamp con vdd 0 sg13g2_buf_1
XBpk park coff vdd 0 sg13g2_buf_1
XBpd pd coff vdrv 0 sg13g2_buf_1
Vd dsrc 0 {vdd}
Vstb stbsrc 0 pulse(0 {vdd} 0.5u 200p 200p 0.5u 3u)
XBd dd dsrc vdrv 0 sg13g2_buf_1
XBs stb stbsrc vdrv 0 sg13g2_buf_1
Xc vdd 0 iref iout dd dd dd dd dd dd dd dd stb pd en_bias boost en_loop rel_clamp park trasink_core
.control
save all
tran 5n 3u
let t1=2.9u
meas tran ifs find i(Vmeas) at=2.9u
meas tran vsum find v(xc.sum) at=2.9u
meas tran vx find v(xc.vx) at=2.9u
meas tran vg find v(xc.vg) at=2.9u
meas tran vgc find v(xc.vgc) at=2.9u
meas tran vpg find v(xc.xref.vpg) at=2.9u
meas tran vbcp find v(xc.vbcp) at=2.9u
meas tran vbc find v(xc.vbc) at=2.9u
meas tran vn1 find v(xc.xref.n1) at=2.9u
meas tran vn2 find v(xc.xref.n2) at=2.9u
meas tran vp2 find v(xc.xref.p2) at=2.9u
meas tran vp1 find v(xc.xref.p1) at=2.9u
meas tran vrx find v(xc.xbias.rx) at=2.9u
meas tran viref find v(iref) at=2.9u
meas tran vdump find v(xc.vdump) at=2.9u
meas tran vddf find v(xc.vddf) at=2.9u
meas tran vu7 find v(xc.u7) at=2.9u
meas tran vgo7 find v(xc.go7) at=2.9u
meas tran vgd7 find v(xc.gd7) at=2.9u
meas tran vout find v(iout) at=2.9u
.endc
.end
