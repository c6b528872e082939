* Operating point of the OTAs with their outputs at vcm_out

.include design/capacitor_arrays.sp
.include sizing/operating_point.sp

.control
op
let vb_cm_v = v(vb_cm)
let cmfb1_v = v(cmfb1)
let cm1_mv = ((v(outp1)+v(outn1))/2 - v(vcm_out))*1000
echo "vb_cm = $&vb_cm_v" > converting_op.txt
echo "cmfb1 = $&cmfb1_v" >> converting_op.txt
echo "out1_cm_mv = $&cm1_mv" >> converting_op.txt
.endc
.end
