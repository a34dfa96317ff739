two known loops behind Tian probes, in the bias-loop bench's output format

* ============================================================================
* two_pole_loops.sp  probe test loops with closed-form margins
* ============================================================================
* First loop: gm1*R1 = 100, pole 10 kHz, then gm2*(R2 || Rload) = 1, pole
* 1 MHz. Second loop: the same with a DC gain of 0.5, which never reaches 1.
* Each probe runs from the driving node x to the load node y.
.param vinj = 0
.param iinj = 0

G1a   n1a 0   ya 0 1m
R1a   n1a 0   100k
C1a   n1a 0   159.155p
G2a   0   xa  n1a 0 1m
R2a   xa  0   2k
C2a   xa  0   159.155p
Vpa   ya  xa  dc 0 ac {vinj}
Ipa   0   xa  dc 0 ac {iinj}
Rloada ya 0   2k

G1b   n1b 0   yb 0 1m
R1b   n1b 0   500
C1b   n1b 0   318.31n
G2b   0   xb  n1b 0 1m
R2b   xb  0   2k
C2b   xb  0   159.155p
Vpb   yb  xb  dc 0 ac {vinj}
Ipb   0   xb  dc 0 ac {iinj}
Rloadb yb 0   2k

.control
alterparam vinj = 1
reset
ac dec 40 1 1G
wrdata loop_voltage.txt v(xa) v(ya) v(xb) v(yb)
alterparam vinj = 0
alterparam iinj = 1
reset
ac dec 40 1 1G
wrdata loop_current.txt i(vpa) i(vpb)
.endc
.end
