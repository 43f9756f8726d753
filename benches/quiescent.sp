quiescent: input current at no load, whole clock periods
.include spice/bias.sp
.include spice/ota.sp
.include spice/vco.sp
.include spice/driver.sp
.include spice/tile.sp
.include spice/labile_tile.sp
.include benches/fixture.sp
.param load_ua=0

v_supply supply 0 {vdd}
v_ref ref_source 0 {setpoint}
v_load load_control 0 0

* no load: vout rests at its no-load level with the oscillator at its floor
.param vout_start={vdd * (0.5 + high_range / 6)} vctrl_start={vdd}
.include benches/settled.sp

.tran 10n {min(3m, span * 1e-6)} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.phi1) i(v_pin_vin) i(v_pin_vdrv) i(v_pin_vctl)
run
rusage tranpoints trantime
wrdata wave.txt v(vout) v(xdut.phi1) i(v_pin_vin) i(v_pin_vdrv) i(v_pin_vctl)
.endc
.end
