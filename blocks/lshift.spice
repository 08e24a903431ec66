* CCII input level shifters

.subckt lshift vdd vss y x ys xs vbp

* local bias chain
xmtap nb vbp vdd vdd sg13_hv_pmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ quarter unit, 2.5 uA
xmnd nb nb vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnm pb nb vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpd pb pb vdd vdd sg13_hv_pmos w=15u l=8u as=5.1p ad=5.1p ps=30.68u pd=30.68u $ one finger of the sources below

* follower current sources
* These are long, wide-overdrive devices rather than copies of the bias unit, because their
* current mismatch divided by the follower gm/I lands directly in the X error.
xmsy ys pb vdd vdd sg13_hv_pmos w=60u l=8u ng=4 as=13.65p ad=13.65p ps=76.82u pd=76.82u $ 10 uA, 480 um2, Vov 0.35 V keeps ys headroom
xmsx xs pb vdd vdd sg13_hv_pmos w=60u l=8u ng=4 as=13.65p ad=13.65p ps=76.82u pd=76.82u $ matched to xmsy

* source followers, body tied to source
xmfy vss y ys ys sg13_hv_pmos w=80u l=6u ng=4 as=18.2p ad=18.2p ps=101.8u pd=101.8u $ 480 um2 for 0.2 mV, shift near 0.9 V
xmfx vss x xs xs sg13_hv_pmos w=80u l=6u ng=4 as=18.2p ad=18.2p ps=101.8u pd=101.8u $ matched to xmfy

.ends lshift
