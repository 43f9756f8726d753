step: 10 to 100 uA load step with a 1 us edge, and back down
.include spice/bias.sp
.include spice/ota.sp
.include spice/vco.sp
.include spice/driver.sp
.include spice/tile.sp
.include spice/labile_tile.sp
.include benches/fixture.sp
.param load_ua=10
.param f_light={10 * f_per_ua}
.param lead_periods=8
.param t_step={lead_periods / f_light} t_down={t_step + 12u} tstop={t_down + 12u}

v_supply supply 0 {vdd}
v_ref ref_source 0 {setpoint}
v_load load_control 0 pwl(0 10 {t_step} 10 {t_step + 1u} 100 {t_down} 100 {t_down + 1u} 10)

.include benches/settled.sp

.tran 1n {tstop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vref) v(xdut.phi1) v(xdut.vctrl) v(load_control)
run
rusage tranpoints trantime
wrdata wave.txt v(vout) v(vref) v(xdut.phi1) v(xdut.vctrl) v(load_control)
.endc
.end
