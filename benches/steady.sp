* settled start and steady run, shared by convert, reg, ripple and efficiency
* the eight-period window follows four periods of settling at 10 ua and below, eight at 50
* and 100 ua in the low range, where the slow corner and the mismatch samples settle more
* slowly, and twelve at 50 and 100 ua in the high range, where the first periods lift vout
* by 13 to 27 mv and one mismatch sample at 100 ua still rang 1.34 mv in vctrl after eight
.param periods={load_ua < 30 ? 12 : (high_range > 0.5 ? 20 : 16)}
.param tstop={min(periods / frequency_estimate, span * 1e-6)}

v_supply supply 0 {vdd}
v_ref ref_source 0 {setpoint}
v_load load_control 0 {load_ua}

.include benches/settled.sp

.tran 1n {tstop} 0 {tmax_settled}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vref) v(xdut.phi1) v(xdut.vctrl) v(vin) v(vdrv) v(vctl) v(xdut.cb_a) v(xdut.cb_b)
save i(v_pin_vin) i(v_pin_vdrv) i(v_pin_vctl) i(v_load_probe) @c.xdut.c_bottom_a[i] @c.xdut.c_bottom_b[i]
run
rusage tranpoints trantime
let i_bottom_a = @c.xdut.c_bottom_a[i]
let i_bottom_b = @c.xdut.c_bottom_b[i]
wrdata wave.txt v(vout) v(vref) v(xdut.phi1) v(xdut.vctrl) v(vin) v(vdrv) v(vctl) v(xdut.cb_a) v(xdut.cb_b) i(v_pin_vin) i(v_pin_vdrv) i(v_pin_vctl) i(v_load_probe) i_bottom_a i_bottom_b
.endc
