startup: 0 to vdd supply ramp of 10 us at 50 uA, from empty
.include spice/bias.sp
.include spice/ota.sp
.include spice/vco.sp
.include spice/driver.sp
.include spice/tile.sp
.include spice/labile_tile.sp
.include benches/fixture.sp
.param load_ua=50

* every capacitor starts empty and en follows the supply
v_supply supply 0 pwl(0 0 1u 0 11u {vdd})
v_ref ref_source 0 {setpoint}
v_en en_control 0 1
v_load load_control 0 {load_ua}

.tran 1n 22u 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vref) v(xdut.phi1) v(supply)
run
rusage tranpoints trantime
wrdata wave.txt v(vout) v(vref) v(xdut.phi1) v(supply)
.endc
.end
