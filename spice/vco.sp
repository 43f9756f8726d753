.subckt vco vctl vss en vctrl phi1 phi2 itrack

* enable
* en low cuts the reference and itrack and holds both phases low
xm_en_p en_b en vctl vctl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_en_n en_b en vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* reference current
xm_starve starve vctrl vctl vctl sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ l=0.5u leaks about twice an off switch at ff, so the ring still turns near the floor
xm_enable nbias en_b starve vctl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_ndiode nbias nbias vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ shortest l because a longer nmos leaks more at ff and would swamp the reference
xm_noff nbias en_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* starved ring
* each starver must leak more than the off switch it works against, or the ring stalls
* at ff the ring still stops within about 15 mV of vctl, below 10 kHz
xm_up1 up1 vctrl vctl vctl sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm_pu1 ring1 ring5 up1 vctl sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_pd1 ring1 ring5 dn1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_dn1 dn1 nbias vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc_ring1 ring1 vss cap_cmim w=2.6u l=2.6u  $ large next to the device capacitance, so layout parasitics shift the frequency little
xm_up2 up2 vctrl vctl vctl sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm_pu2 ring2 ring1 up2 vctl sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_pd2 ring2 ring1 dn2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_dn2 dn2 nbias vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc_ring2 ring2 vss cap_cmim w=2.6u l=2.6u
xm_up3 up3 vctrl vctl vctl sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm_pu3 ring3 ring2 up3 vctl sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_pd3 ring3 ring2 dn3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_dn3 dn3 nbias vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc_ring3 ring3 vss cap_cmim w=2.6u l=2.6u
xm_up4 up4 vctrl vctl vctl sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm_pu4 ring4 ring3 up4 vctl sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_pd4 ring4 ring3 dn4 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_dn4 dn4 nbias vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc_ring4 ring4 vss cap_cmim w=2.6u l=2.6u
xm_up5 up5 vctrl vctl vctl sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm_pu5 ring5 ring4 up5 vctl sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_pd5 ring5 ring4 dn5 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_dn5 dn5 nbias vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc_ring5 ring5 vss cap_cmim w=2.6u l=2.6u
* en low pulls ring5 up, which nothing opposes while the tails are off, so the ring
* restarts from one defined edge and never from its symmetric point
xm_ring_reset ring5 en vctl vctl sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* squaring with hysteresis
* sqb bypasses the starver on the side that holds sq, so every crowbar current stays starved,
* and once sqb starts to follow, sq finishes its edge on unstarved current whatever the slope of ring5
xm_sq_up sq_up vctrl vctl vctl sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_sq_hold_p sq_up sqb vctl vctl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_sq_pu sq ring5 sq_up vctl sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_sq_pd sq ring5 sq_dn vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_sq_hold_n sq_dn sqb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_sq_dn sq_dn nbias vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* en low holds sq low through sq_pd, since ring5 is high and no pull-up conducts
xm_sq_reset sq_dn en_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_sqb_p sqb sq vctl vctl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_sqb_n sqb sq vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_x_p x sqb vctl vctl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_x_n x sqb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 20 ff on each of the squarer's two nodes slows its regenerative flip, inside which the
* converter's transient stopped on the psp nan at the 0.3 and 0.5 ns bounds with 1 ff
xc_sq sq vss cap_cmim w=3.65u l=3.65u
xc_sqb sqb vss cap_cmim w=3.65u l=3.65u

* phase 1
xm_nand1_pa phib1 lateb2 vctl vctl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_nand1_pb phib1 sqb vctl vctl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_nand1_pc phib1 en vctl vctl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_nand1_na phib1 lateb2 nand1_a vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xm_nand1_nb nand1_a sqb nand1_b vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xm_nand1_nc nand1_b en vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xm_buf1_p phi1 phib1 vctl vctl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_buf1_n phi1 phib1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* dead time
* one slow stage sets the dead time, and a capacitor holds its output. the phib2 edge couples
* into lateb1 through the nand's gates and the phi1 edge through this inverter's, and with the
* weak pull-up alone lateb1 rose 0.37 v above vctl and fell 0.28 v below vss at ff
xm_delay1_p lateb1 phi1 vctl vctl sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_delay1_n lateb1 phi1 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc_delay1 lateb1 vss cap_cmim w=2.6u l=2.6u

* phase 2
xm_nand2_pa phib2 lateb1 vctl vctl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_nand2_pb phib2 x vctl vctl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_nand2_pc phib2 en vctl vctl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_nand2_na phib2 lateb1 nand2_a vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xm_nand2_nb nand2_a x nand2_b vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xm_nand2_nc nand2_b en vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xm_buf2_p phi2 phib2 vctl vctl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_buf2_n phi2 phib2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* dead time
xm_delay2_p lateb2 phi2 vctl vctl sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_delay2_n lateb2 phi2 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc_delay2 lateb2 vss cap_cmim w=2.6u l=2.6u

* stack midpoints
* a convert run at ff stopped on the psp nan while the squarer switched, and finished once
* these three nodes carried 10 ff
xc_sq_dn sq_dn vss cap_cmim w=2.6u l=2.6u
xc_nand1_a nand1_a vss cap_cmim w=2.6u l=2.6u
xc_nand2_a nand2_a vss cap_cmim w=2.6u l=2.6u

* itrack
xm_track track vctrl vctl vctl sg13_lv_pmos w=6.6u l=0.5u as=2.244p ad=2.244p ps=13.88u pd=13.88u
* the enable switch also bounds itrack at the top of the range, to 10 to 17 ua with vctrl at
* 0.1 v over the corners, which the ota's load mirror is sized to carry
xm_track_en itrack en_b track vctl sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
