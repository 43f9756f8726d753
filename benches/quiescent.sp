quiescent: input current at no load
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

* vout starts at the setpoint with vctrl at vctl, because the loop stops the ring as soon as vout
* passes the setpoint and a regulating converter at no load rests there. vout reaches the 2:1
* no-load level only through the start preset's overshoot or through leakage, which the vout
* drift of the measurement shows, and there the ota sits 100 mv off balance
.ic v(vout)={setpoint} v(xdut.vctrl)={vdd} v(xdut.xota.zero)={vdd}
.ic v(xdut.ct_a)={0.5 * vdd - 0.1 * high_range} v(xdut.cb_a)=0
.ic v(xdut.ct_b)={0.5 * vdd - 0.1 * high_range} v(xdut.cb_b)=0
.ic v(xdut.xdriver.boot_a)={vdd} v(xdut.xdriver.boot_b)={vdd} v(xdut.xdriver.soft)={vdd}

* latches as en low leaves them
.ic v(xdut.xdriver.sw_a_t)=0 v(xdut.xdriver.sw_a_c)={vdd}
.ic v(xdut.xdriver.sw_b_t)=0 v(xdut.xdriver.sw_b_c)={vdd}
.ic v(xdut.xdriver.sw_c_t)=0 v(xdut.xdriver.sw_c_c)={vdd}
.ic v(xdut.xdriver.ref_a_t)={vdd} v(xdut.xdriver.ref_a_c)=0
.ic v(xdut.xdriver.ref_b_t)={vdd} v(xdut.xdriver.ref_b_c)=0

* en is low for the operating point only and rises at once. with the 1 ns pulse of the settled
* start the soft-start reset took 60 mv from its 2 pf, and the recharge through the 0.1 ua source
* still showed in the vdrv current after 8 us
v_en en_control 0 pwl(0 0 10p 1)

* fixed length, whatever span_us says. a stalled ring draws dc, which the second half of the run
* measures after the bias start-up. the en edge still takes about 20 mv from the soft-start
* capacitor, and the halves of that window differ by about 1.3 % at typical. nothing switches
* after the bias start-up, so the bound is 1 ns, where the clocked benches need 0.3 ns
.param tmax_idle={max(tmax, 1e-9)}
.tran 10n 8u 0 {tmax_idle}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.phi1) i(v_pin_vin) i(v_pin_vdrv) i(v_pin_vctl)
run
rusage tranpoints trantime
wrdata wave.txt v(vout) v(xdut.phi1) i(v_pin_vin) i(v_pin_vdrv) i(v_pin_vctl)
.endc
.end
