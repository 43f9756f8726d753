* converter fixture included by the converter benches
.param high_range=0 load_ua=50 setpoint={0.5 + 0.2 * high_range}
.param vout_start={setpoint} vctrl_start={vctrl_estimate}

* every run stops after span_us of converter time: 75 us, enough for 16 periods at 10 ua,
* and 0.5 us below 5 ua, whose settled runs need 0.3 to 1.2 ms and are made by make light
* with span_us raised
.param span_us={load_ua < 5 ? 0.5 : 75}
.param span={span_us}

* a step that lands on a clock edge lets newton carry the edge through many gates at once,
* and the psp devices return nan at the high-impedance nodes it throws far off. 0.3 ns
* finished 13 of 14 step, startup and stress runs that had stopped at 0.5 or 1 ns
.param tmax=0.3n

* the steady and stability benches start settled and see no load edge; they run at 0.5 ns,
* which costs about a third less at 10 ua, where the bound sets nearly every point, and every
* run of theirs finished at 0.5 ns at every corner. so did every restart run, within 0.05 us
* and 0.01 pc of its 0.3 ns figures. the step bench keeps 0.3 ns: at 0.4 ns its slow
* low-range run stopped on the nan at 13.3 us, before the load edge. a larger bound given for
* tmax (make light) holds for all of them
.param tmax_settled={max(tmax, 0.5e-9)}

* expected clock, scaled from convert runs at 50 ua, and the control voltage that gives it,
* fitted to the period-averaged vctrl of settled runs at 10 to 100 ua (the vco gain falls
* above 1 mhz), both at the locked corners; only the start of a run depends on these.
* the process is read from the kit's pmos oxide factor (1.04 at ss, 0.96 at ff) and not from
* the supply, so that a crossed corner is not taken for another. temperature is out of reach
* of .param, so every process is assumed at the temperature of its locked corner
.param process={sg13g2_lv_pmos_toxo > 1.02 ? -1 : (sg13g2_lv_pmos_toxo < 0.98 ? 1 : 0)}
.param fit_vdd={process < 0 ? 1.14 : (process > 0 ? 1.26 : 1.2)} fit_mim={process == 0 ? 1 : 0.9}
.param mim_ratio={cap_carea / (fit_mim * 1.5e-15)}

* the clock goes inversely with the headroom between no-load output and setpoint, and with
* the flying capacitance
.param no_load_ratio={0.5 + high_range / 6}
.param headroom_ratio={(no_load_ratio * fit_vdd - setpoint) / (no_load_ratio * vdd - setpoint)}
.param f_fit={process < 0 ? (high_range > 0.5 ? 103k : 44k) : (process > 0 ? (high_range > 0.5 ? 42.6k : 23.2k) : (high_range > 0.5 ? 54k : 27.1k))}
.param f_per_ua={f_fit * headroom_ratio / mim_ratio}
.param frequency_estimate={max(20k, load_ua * f_per_ua)}

* the starving devices hang from vctl, so vctrl follows the supply. the ring's current goes
* with its swing and its capacitance (three quarters mim), so the fit is read at the clock
* that draws the same current at the supply and mim of its corner
.param fit_frequency={frequency_estimate * vdd / fit_vdd * pwr(mim_ratio, 0.75)}
.param decades={log10(fit_frequency / 1e6)} above={max(decades, 0)}
.param vctrl_estimate={vdd - fit_vdd + (process < 0 ? 0.7624 - 0.0614 * decades - 0.0232 * above * above : (process > 0 ? 1.067 - 0.0899 * decades - 0.0078 * above * above : 0.9035 - 0.075 * decades - 0.0127 * above * above))}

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
