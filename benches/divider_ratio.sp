sitbias divider_ratio: ratio of the divider alone, out driven, fb loaded by the pair's gate

vout out 0 2.25
xdut out fb 0 0 sitbias_divider
cpair fb 0 200f                     $ about the gate of one 48/2 input pfet

.control
save v(out) v(fb) i(vout)
op
let ratio = v(out) / v(fb)
let current_ua = -i(vout) * 1e6
echo "ratio = $&ratio"
echo "current_ua = $&current_ua"
.endc
.end
