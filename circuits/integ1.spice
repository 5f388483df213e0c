* ----------------------------------------------------------------------------
* integ1.spice -- first integrator, ota1 with sc1
* ----------------------------------------------------------------------------
.subckt integ1 inp inn pp pn i2p i2n i1p i1n vcm vcmi ib
+ p1 p1b p1d p1db p2 p2b p2d p2db p3 p3d p3db p4 p4d p4db rst rstb vdd vss

* vgp integrates into i1p, so it is the OTA's inverting input
xota   vgn vgp i1p i1n cmc cmref ib vdd vss ota1
xsc    inp inn pp pn i2p i2n i1p i1n vgp vgn cmc cmref vcm vcmi
+      p1 p1b p1d p1db p2 p2b p2d p2db p3 p3d p3db p4 p4d p4db rst rstb vdd vss sc1

.ends integ1
