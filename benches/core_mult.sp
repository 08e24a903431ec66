* Multiplier unity of the drawn core, with bench bias rails

.include benches/mult.sp

* Bias rails of kit devices
.include benches/lib/bias_standin.spice
