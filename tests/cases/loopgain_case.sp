* ----------------------------------------------------------------------------
* loopgain_case.sp -- known loops for the loop-gain lines
* ----------------------------------------------------------------------------
* Copy k is a differential amplifier of 60 dB with poles at p1 and p2 in unity
* feedback, and a common-mode loop of 40 dB with one pole at pc. The margins
* follow from T(s) = 1000 / ((1 + s/p1) (1 + s/p2)) and 100 / (1 + s/pc).

.param p1 = 10k
.param p2 = 17.3205meg
.param pc = 100k

vcm    vcm    0      1.65
vsupk  vdd    vddk   0
vdd    vdd    0      3.3
isupk  vddk   0      1m

* amplifier: 1 mS into 1 Mohm, then a second pole through 1 kohm
rink   fpk    fnk    1g
g1k    0      n1k    fpk   fnk   1m
r1k    n1k    0      1meg
c1k    n1k    0      {1/(6.283185307*1meg*p1)}
e2k    n2k    0      n1k   0     1
r2k    n2k    n3k    1k
c2k    n3k    0      {1/(6.283185307*1k*p2)}
eopk   opk    ocmk   n3k   0     -0.5
eonk   onk    ocmk   n3k   0     0.5

* common mode: 1 mS into 100 kohm from the control input, one pole
rfck   fcmk   0      10meg
gck    0      nck    cmrefk fcmk 1m
rck    nck    0      100k
cck    nck    0      {1/(6.283185307*100k*pc)}
eock   ocmk   vcm    nck   0     1
vcmref cmrefk 0      1.65

* network: unity differential feedback and the output common mode to cmc,
* each through 100 ohm
erpk   rpsk   0      opk   0     1
rrpk   rpsk   rpk    100
ernk   rnsk   0      onk   0     1
rrnk   rnsk   rnk    100
bcmk   cmsk   0      v = (v(opk) + v(onk))/2
rcmk   cmsk   cmxk   100
vbatk  cmxk   rcmk   dc 0
rdck   rcmk   0      1g

* breaks
vzpk   fpk    rpk    dc 0 ac 0
vznk   fnk    rnk    dc 0 ac 0
izpk   0      rpk    dc 0 ac 0
iznk   0      rnk    dc 0 ac 0
vzck   fcmk   rcmk   dc 0 ac 0
izck   0      rcmk   dc 0 ac 0

.control
set num_threads=1
set copies = ( k )
set idd_copy = k
.include ../../benches/loopgain.inc
.endc
.end
