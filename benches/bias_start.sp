bias_start: bias start-up after supply ramps and an enable edge
.include spice/bias.sp

* fast supply ramp
vsup_fast event_fast 0 pwl(0 0 1u 0 1.1u {vdd})
rsup_fast event_fast mid_fast 1
lsup_fast mid_fast vctl_fast 1n
ren_fast event_fast en_fast 1k
xfast vctl_fast 0 en_fast nbias_fast bias

* slow supply ramp
vsup_slow event_slow 0 pwl(0 0 1u 0 11u {vdd})
rsup_slow event_slow mid_slow 1
lsup_slow mid_slow vctl_slow 1n
ren_slow event_slow en_slow 1k
xslow vctl_slow 0 en_slow nbias_slow bias

* enable edge with the supply up
vsup_en src_en 0 pwl(0 {vdd} 40u {vdd})
rsup_en src_en mid_en 1
lsup_en mid_en vctl_en 1n
ven event_enable 0 pwl(0 0 1u 0 1.001u {vdd})
ren event_enable en_en 1k
xen vctl_en 0 en_en nbias_en bias

* floor devices of the ota
vdrain drain 0 0.5
v_probe_fast drain probe_fast 0
v_probe_slow drain probe_slow 0
v_probe_enable drain probe_en 0
xfloor_fast probe_fast nbias_fast 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfloor_slow probe_slow nbias_slow 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfloor_en probe_en nbias_en 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.control
set wr_singlescale
set wr_vecnames
save i(v_probe_fast) i(v_probe_slow) i(v_probe_enable) v(event_fast) v(event_slow) v(event_enable)
tran 10n 40u 0 20n
rusage tranpoints trantime
wrdata wave.txt i(v_probe_fast) i(v_probe_slow) i(v_probe_enable) v(event_fast) v(event_slow) v(event_enable)
.endc

.end
