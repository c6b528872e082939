* Operating point of both OTAs at their converting levels

.include design/capacitor_arrays.sp
.include sizing/operating_point.sp

.control
op
let vcm_out_v = v(vcm_out)
let vcm_in_v = v(vcm_in)
let vb_cm_v = v(vb_cm)
let cmfb1_v = v(cmfb1)
let cmfb2_v = v(cmfb2)
let cm1_mv = ((v(outp1)+v(outn1))/2 - v(vcm_out))*1000
let cm2_mv = ((v(outp2)+v(outn2))/2 - v(vcm_out))*1000
echo "vcm_out = $&vcm_out_v" > converting_op.txt
echo "vcm_in = $&vcm_in_v" >> converting_op.txt
echo "vb_cm = $&vb_cm_v" >> converting_op.txt
echo "cmfb1 = $&cmfb1_v" >> converting_op.txt
echo "cmfb2 = $&cmfb2_v" >> converting_op.txt
echo "out1_cm_mv = $&cm1_mv" >> converting_op.txt
echo "out2_cm_mv = $&cm2_mv" >> converting_op.txt
.endc
.end
