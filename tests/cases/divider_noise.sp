divider noise case: 1k over 3k, shares 75 and 25 per cent

* ============================================================================
* divider_noise.sp  known split of output noise between two resistors
* ============================================================================
V1   in  0   dc 0 ac 1
Rbwp in  out 1k
Rz   out 0   3k

.options sparse
.control
noise v(out) V1 lin 1 2.45G 2.45G 1
setplot noise1
print all > noise_devices.txt
.endc
.end
