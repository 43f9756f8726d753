.subckt bias vctl vss en nbias

* beta multiplier
xm_ref nbias nbias vss vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ near 60 nA, because a w=1u l=2u copy gets only a twentieth
xm_wide1 wide_drain nbias tail vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm_wide2 wide_drain nbias tail vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm_wide3 wide_drain nbias tail vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm_wide4 wide_drain nbias tail vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xr_set tail vss vss rhigh w=0.5u l=40u b=30 $ 3.7 Mohm typical
xm_pdiode pbias pbias vctl vctl sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_pmirror1 nbias pbias vctl vctl sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_pmirror2 nbias pbias vctl vctl sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_pmirror3 nbias pbias vctl vctl sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The long wide devices leak tens of nA at 85 C with zero gate voltage, so
* their branch is opened while the block is disabled.
xm_cut pbias en wide_drain vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* start-up
xm_start_en feed enb vctl vctl sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_start nbias kick feed vctl sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak to limit the overshoot
xm_arm kick pbias vctl vctl sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_disarm kick enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* The kick node has its own capacitor so that it stays near vss while the
* supply ramps, against the gate and well coupling of xm_start and xm_arm.
xc_kick kick vss cap_cmim w=5u l=5u

* enable
xm_inv_p enb en vctl vctl sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_inv_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_off_n nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_off_p pbias en vctl vctl sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends
