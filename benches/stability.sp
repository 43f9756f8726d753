stability: period-averaged vout after a +10 mv reference step
.include spice/bias.sp
.include spice/ota.sp
.include spice/vco.sp
.include spice/driver.sp
.include spice/tile.sp
.include spice/labile_tile.sp
.include benches/fixture.sp
* the loop settles within four periods of the settled start, so twelve periods hold the
* eight-period window before the step and sixteen the window after it
.param t_step={12 / frequency_estimate} tstop={min(t_step + 16 / frequency_estimate, span * 1e-6)}

v_supply supply 0 {vdd}
v_ref ref_source 0 pwl(0 {setpoint} {t_step} {setpoint} {t_step + 100n} {setpoint + 0.01})
v_load load_control 0 {load_ua}

.include benches/settled.sp

.tran 1n {tstop} 0 {tmax_settled}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vref) v(ref_source) v(xdut.phi1) v(xdut.vctrl)
run
rusage tranpoints trantime
wrdata wave.txt v(vout) v(vref) v(ref_source) v(xdut.phi1) v(xdut.vctrl)
.endc
.end
