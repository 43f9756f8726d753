restart: 2 us idle with en low at 1 uA, then en and 50 uA
.include spice/bias.sp
.include spice/ota.sp
.include spice/vco.sp
.include spice/driver.sp
.include spice/tile.sp
.include spice/labile_tile.sp
.include benches/fixture.sp
.param load_ua=50
.param t_enable=2u tstop={t_enable + 10u}

* supply up and vout charged, everything else from the natural operating point
v_supply supply 0 {vdd}
v_ref ref_source 0 {setpoint}
v_en en_control 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} 1)
v_load load_control 0 pwl(0 1 {t_enable} 1 {t_enable + 1n} {load_ua})
.ic v(vout)={setpoint}

.tran 1n {tstop} 0 {tmax_settled}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vref) v(xdut.phi1) v(xdut.vctrl) v(en_control) v(load_control) i(v_load_probe)
run
rusage tranpoints trantime
wrdata wave.txt v(vout) v(vref) v(xdut.phi1) v(xdut.vctrl) v(en_control) v(load_control) i(v_load_probe)
.endc
.end
