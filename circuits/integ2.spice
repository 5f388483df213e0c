* ----------------------------------------------------------------------------
* integ2.spice -- second integrator, ota2 with sc2
* ----------------------------------------------------------------------------
.subckt integ2 i1p i1n i2p i2n vcm vcmi ib
+ p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss

* vgp integrates into i2p, so it is the OTA's inverting input
xota   vgn vgp i2p i2n cmc cmref ib vdd vss ota2
xsc    i1p i1n i2p i2n vgp vgn cmc cmref vcm vcmi
+      p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss sc2

.ends integ2
