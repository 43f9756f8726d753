* converter fixture included by the converter benches
.param high_range=0 load_ua=50 setpoint={0.5 + 0.2 * high_range}
.param vout_start={setpoint} vctrl_start={vctrl_estimate}

* steps above about 0.3 ns across the slow ring edges of the vco end the run with 'timestep too small'
.param tmax=0.3n

* expected clock from the slow-switching limit, and the control voltage that gives it;
* the corner is told by its supply, and only the start of a run depends on these
.param f_per_ua={vdd < 1.17 ? (high_range > 0.5 ? 103k : 49.6k) : (vdd > 1.23 ? (high_range > 0.5 ? 44k : 26.7k) : (high_range > 0.5 ? 55.6k : 31.2k))}
.param frequency_estimate={max(20k, load_ua * f_per_ua)}
.param vctrl_estimate={vdd < 1.17 ? 0.737 - 0.065 * log10(frequency_estimate / 1.96e6) : (vdd > 1.23 ? 1.029 - 0.092 * log10(frequency_estimate / 1.66e6) : 0.872 - 0.072 * log10(frequency_estimate / 1.81e6))}

* supplies through 1 ohm and 1 nh, one probe for each pin
v_pin_vin supply vin_feed 0
r_vin vin_feed vin_line 1
l_vin vin_line vin 1n
v_pin_vdrv supply vdrv_feed 0
r_vdrv vdrv_feed vdrv_line 1
l_vdrv vdrv_line vdrv 1n
v_pin_vctl supply vctl_feed 0
r_vctl vctl_feed vctl_line 1
l_vctl vctl_line vctl 1n

* reference and static pins
r_ref ref_source vref 10k
b_en en_source 0 v = v(supply) * v(en_control)
r_en en_source en 1k
b_range range_source 0 v = v(supply) * {high_range}
r_range range_source high_range 1k

* load sink that lets go near 0 v, so a start-up from empty is not pulled below ground
v_load_probe vout load 0
b_load load 0 i = 1e-6 * v(load_control) * tanh(v(load) / 0.05)
c_load vout 0 20p

xdut vin vdrv vctl 0 vout vref en high_range labile_tile
