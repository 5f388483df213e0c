* model_netlist.spice -- capacitors of sc1, sc2 and ffcomp for the model bench test
.subckt sc1 inp inn pp pn i2p i2n i1p i1n vgp vgn vss
xcsa   sa    ta    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mult=50 m=50
xcsb   sb    tb    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mult=50 m=50
X1 fa ua sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X2 fa ua sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X3 ub fb sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X4 fb ub sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X5 vss vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
xcia   vgp   i1p   sky130_fd_pr__cap_mim_m3_1 w=20
+ l=40
xcib   vgn   i1n   sky130_fd_pr__cap_mim_m3_1 w=20 l=40
xcg1a  ga    ma    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcg2a  ma    ha    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcgsa  ma    vss   sky130_fd_pr__cap_mim_m3_1 w=19.85 l=9.85
xcg1b  gb    mb    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcg2b  mb    hb    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcgsb  mb    vss   sky130_fd_pr__cap_mim_m3_1 w=19.85 l=9.85
Cw1 sa vss 1e-15
.ends sc1
.subckt sc2 i1p i1n i2p i2n vgp vgn vss
xcsa   sa    ta    sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mult=4 m=4
xcsb   sb    tb    sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mult=4 m=4
xcia   vgp   i2p   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mult=24 m=24
xcib   vgn   i2n   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mult=24 m=24
.ends sc2
.subckt ffcomp_side vx v1 v2 vp top vcm s sb r rb vdd vss
xcx     top   bx    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1     top   b1    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=19.85
xc2     top   b2    sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcp     top   bp    sky130_fd_pr__cap_mim_m3_1 w=4.85  l=4.85
cwire   top   vss   20f
.ends ffcomp_side
