phomlesar vcm: VCM at rest from the replica in vcm_bias

vdda vdda_src 0 {vdd}
rdda vdda_src VDDA 1
vref vref_src 0 {vref}
rref vref_src VREF 1

xbias VCM VREF VDDA 0 vcm_bias

.control
op
let vcm_mv = 1e3*v(VCM)
print vcm_mv
.endc

.end
