.subckt tile vin vout vss ct_a cb_a ct_b cb_b g1a g1b g2a g2ap g2b g3a g3ap g4a g4b g5

* devices wider than 5u are split into fingers. the pmos model gives far too little
* current for a single finger much wider than 10u.

* charge from vin
xm_s1a ct_a g1a vin vin sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xm_s1b ct_b g1b vin vin sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u

* bottom plates to vout
* the floating nmos switches sit in isolated p-wells on nbulay, each body at the bottom plate
* of the domain that drives its gate, which never rises above either of its terminals
xm_s2a_n cb_a g2a vout cb_a sg13_lv_nmos w=14u l=0.13u ng=3 as=3.36p ad=3.36p ps=20.1067u pd=20.1067u
xm_s2a_p cb_a g2ap vout vout sg13_lv_pmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xm_s2b_n cb_b g2b vout cb_b sg13_lv_nmos w=14u l=0.13u ng=3 as=3.36p ad=3.36p ps=20.1067u pd=20.1067u
xm_s2b_p cb_b vin vout vout sg13_lv_pmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* top plates to vout
xm_s3a_n ct_a g3a vout cb_b sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_s3a_p ct_a g3ap vout ct_a sg13_lv_pmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xm_s3b_n ct_b g2a vout cb_a sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* ct_b falls below vout in the high range, so this dummy's well goes to vin, not to ct_b
xm_s3b_p ct_b vin vout vin sg13_lv_pmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* bottom plates to ground
xm_s4a cb_a g4a vss vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u  $ wide, so a plate pushed below vss at start-up is held within a few hundred mv
xm_s4b cb_b g4b vss vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* series stitch
xm_s5 cb_a g5 ct_b vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* capacitors, 1 pF units
xc_a ct_a cb_a cap_cmim w=25.8u l=25.8u m=40
xc_b ct_b cb_b cap_cmim w=25.8u l=25.8u m=40
xc_out vout vss cap_cmim w=25.8u l=25.8u m=400

.ends
