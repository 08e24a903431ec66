* V-to-I error of the drawn converter, with bench bias rails

.include benches/blocks/vtoi_err.sp

* Bias rails of kit devices
.include benches/lib/bias_standin.spice
