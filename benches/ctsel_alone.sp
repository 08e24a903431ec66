* Control voltage selector of the drawn block, with bench bias rails

.include benches/blocks/ctsel.sp

* Bias rails of kit devices
.include benches/lib/bias_standin.spice
