.subckt ota vctl vss vref vout nbias itrack ready vctrl

* tail
* short stacks because long nmos devices leak tens of na at ff, which would swamp a 5 na itrack
xm_track_diode_top itrack itrack track_mid vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_track_diode_bot track_mid itrack vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_tail_top tail itrack tail_mid vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_tail_bot tail_mid itrack vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_floor tail nbias vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ short channel, because a long one leaks past the 5 na floor at ff

* input pair
xm_in_vout mirror vout tail vss sg13_lv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ 40 um2 each keeps the 3-sigma offset near 3 mv
xm_in_vref vctrl vref tail vss sg13_lv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* load mirror
* w/l of 5 so that the whole itrack that the vco lets through at the top of its range (10 to
* 17 ua) leaves the input devices in saturation at 1.14 v and 85 c, and the ota's output follows
* the sign of the error at every vctrl instead of locking the loop at the top of the range
xm_load_diode mirror mirror vctl vctl sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm_load_out vctrl mirror vctl vctl sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* zero resistor bias
xm_zero_copy_top zero_bias itrack zero_mid vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ copies a quarter of itrack
xm_zero_copy_bot zero_mid itrack vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_zero_diode zero_bias zero_bias vctl vctl sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* pi network
xm_zero vctl zero_bias zero vctl sg13_lv_pmos w=14u l=1u as=4.76p ad=4.76p ps=28.68u pd=28.68u  $ sits at vds = 0, gm*r_z is about 1.2 at typ and scales with 1/w
xc_int vctrl zero cap_cmim w=81.6u l=81.6u  $ c_i = 10 pf, to be trimmed with the converter
* ripple capacitor: its pole with the zero resistor sits near half of f_sw at every load, so
* the output ripple no longer steers the clock within a period
xc_ripple vctrl vctl cap_cmim w=25.8u l=25.8u  $ 1 pf

* start preset
* until the soft start is done vctrl is held at the gate of a copy of four starvers and the
* integrator at the same point, so the first periods cannot run away to the top of the range
* and the loop takes over near the frequency that a full load needs
xm_ready_inv_p ready_b ready vctl vctl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_ready_inv_n ready_b ready vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_preset_dump itrack ready_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ takes itrack, so only the floor pulls on the held vctrl
xm_preset_zero zero ready vctl vctl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_preset_hold vctrl ready preset vctl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_preset_diode preset preset vctl vctl sg13_lv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ four starvers, so the mirror moves the integrating capacitor within a few us
xm_preset_enable preset ready_b preset_low vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_preset_sink preset_low nbias vss vss sg13_lv_nmos w=60u l=2u as=20.4p ad=20.4p ps=120.68u pd=120.68u
* large-signal path
* a window comparator on its own fixed tail. each half mirrors one input device's current at
* three times against the other's, so droop_b falls once vout is about n u_t ln 3 below vref
* and rise_b once vout is as far above it. on a droop about 1 ua is sunk from vctrl, so the
* ring answers a load step at a slew set by device size and not by itrack, while the memory
* source feeds the zero node and the track source the tail and zero bias, so the integrator
* follows the burst of edges instead of the vctrl it started from. on a rise only 0.3 ua is
* fed into vctrl, since a larger current fought the droop boost in a limit cycle
xm_window_tail window_tail nbias vss vss sg13_lv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm_droop_vout droop_mirror vout window_tail vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_droop_vref droop_b vref window_tail vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_droop_diode droop_mirror droop_mirror vctl vctl sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_droop_three droop_b droop_mirror vctl vctl sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm_rise_vref rise_mirror vref window_tail vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_rise_vout rise_b vout window_tail vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_rise_diode rise_mirror rise_mirror vctl vctl sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_rise_three rise_b rise_mirror vctl vctl sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm_droop_hold droop_b ready vctl vctl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_rise_hold rise_b ready vctl vctl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* the comparator's nodes carry tens of na, so each has 10 ff to give it a defined charge; without
* them the transient stopped on the nan at the fast corner
xc_window_tail window_tail vss cap_cmim w=2.6u l=2.6u
xc_droop_mirror droop_mirror vctl cap_cmim w=2.6u l=2.6u
xc_droop_b droop_b vctl cap_cmim w=2.6u l=2.6u
xc_rise_mirror rise_mirror vctl cap_cmim w=2.6u l=2.6u
xc_rise_b rise_b vctl cap_cmim w=2.6u l=2.6u

* droop
* starved pull-down, since droop_b sits between the rails while the error is near the threshold
xm_droop_inv_p droop droop_b vctl vctl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_droop_inv_n droop droop_b vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_droop_boost vctrl droop vss vss sg13_lv_nmos w=0.15u l=24u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_droop_memory zero droop_b vctl vctl sg13_lv_pmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_droop_track itrack droop_b vctl vctl sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* rise
xm_rise_source vctrl rise_b vctl vctl sg13_lv_pmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends
