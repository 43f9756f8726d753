enable: en rising over an empty output with the supply up, through the soft start, then the vout error
.include spice/bias.sp
.include spice/ota.sp
.include spice/vco.sp
.include spice/driver.sp
.include spice/tile.sp
.include spice/labile_tile.sp
.include benches/fixture.sp
.param load_ua=100
* the soft start releases the loop about 7.8 us after en at ss and 85 c, where the high range
* settled within 1 mv some 4 to 6 us later (50 and 100 ua), so the run ends 16 us in
.param t_enable=0.1u tstop=16u

* supply up, everything from the natural operating point with en low
v_supply supply 0 {vdd}
v_ref ref_source 0 {setpoint}
v_en en_control 0 pwl(0 0 {t_enable} 0 {t_enable + 5n} 1)
v_load load_control 0 {load_ua}

.tran 1n {tstop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vref) v(xdut.phi1) v(xdut.vctrl) v(xdut.itrack) i(v_pin_vctl)
run
rusage tranpoints trantime
wrdata wave.txt v(vout) v(vref) v(xdut.phi1) v(xdut.vctrl) v(xdut.itrack) i(v_pin_vctl)
.endc
.end
