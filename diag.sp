diag bgr
.include header.spice
.include cells.spice
Vin vin 0 dc {vdd}
Vdig vdig 0 dc {vdig}
Xcore vin 0 vg va vb vref 0 0 ibias vtap r3b bgr_core
Xstartup vin 0 vg va vtap vref ibias done bgr_startup
Xtrim r3b 0 vdig 0 0 0 vdig r3_trim
Vshift inp vb dc 0
Xopamp vin 0 inp va vg ibias bgr_opamp
.control
set num_threads=1
foreach t -40 85
option temp=$t
op
print v(va) v(vb) v(vg) v(vref) v(r3b) v(va)-v(vb) v(xcore.e8) v(done) v(ibias)
print @q.xcore.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
end
.endc
.end
