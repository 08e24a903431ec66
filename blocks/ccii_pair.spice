* CCII input pair

.subckt ccii_pair vss ys xs o1 o2 vbn

* input pair
xm1 o1 ys tail vss sg13_hv_nmos w=100u l=12u ng=4 as=22.75p ad=22.75p ps=126.8u pd=126.8u $ 1200 um2 for 0.2 mV, weak inversion at 0.5 uA
xm2 o2 xs tail vss sg13_hv_nmos w=100u l=12u ng=4 as=22.75p ad=22.75p ps=126.8u pd=126.8u $ matched to xm1

* tail
* Run the tail at only 1 uA to keep gm1, and with it the Miller capacitor, small.
xmt tail vbn vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tenth of the unit, 1 uA

.ends ccii_pair
