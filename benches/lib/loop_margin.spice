* Phase margin of a loop from its phase at unity gain

.control
* The phase is first taken into (-360, 0], so that a phase that cph has carried past +180 deg, or below
* -360 deg, never reads as a margin
define margin_deg(p) 180 + p - 360*ceil(p/360)
.endc
