* en into an empty converter from the natural operating point with en low, then steady at 100 ua
.include benches/fixture.sp
.param load_ua=100

v_supply supply 0 {vdd}
v_ref ref_source 0 {setpoint}
v_en en_control 0 pwl(0 0 1u 0 1.001u 1)
v_load load_control 0 {load_ua}

.tran 1n 19u 0 {tmax}
