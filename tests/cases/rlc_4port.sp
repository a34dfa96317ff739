rlc 4-port: two equal series RLC branches between single-ended ports

* ============================================================================
* rlc_4port.sp  series RLC in each half, for the mixed-mode reader
* ============================================================================
* Ports in the sp bench's order: 1 rfp, 2 rfn, 3 outp, 4 outn.
Vp1 rfp  0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfn  0 dc 0 ac 0 portnum 2 z0 50
Vp3 outp 0 dc 0 ac 0 portnum 3 z0 50
Vp4 outn 0 dc 0 ac 0 portnum 4 z0 50

Rp rfp mp 20
Lp mp  np 5n
Cp np  outp 1p
Rn rfn mn 20
Ln mn  nn 5n
Cn nn  outn 1p

.control
set num_threads=1
sp lin 21 1e9 3e9 0
wrdata sp_case.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
