.subckt driver vdrv vss cb_a cb_b phi1 phi2 en high_range g1a g1b g2a g2ap g2b g3a g3ap g4a g4b g5 soft_done

* pins
* the range pin waits for the soft start, so every start runs as two 2:1 modules
xm_hr_nand_na lr high_range hr_nand_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_hr_nand_nb hr_nand_s soft_done vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_hr_nand_pa lr high_range vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_hr_nand_pb lr soft_done vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_hr_buf_n hr lr vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_hr_buf_p hr lr vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* schmitt input, so a slow en still gives the refresh latches a sharp edge to flip on
xm_en_in_n1 en_in_ns en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_en_in_n2 enb en en_in_ns vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_en_in_nf vdrv enb en_in_ns vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_en_in_p1 en_in_ps en vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_en_in_p2 enb en en_in_ps vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_en_in_pf vss enb en_in_ps vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_p1_inv_n p1b phi1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_p1_inv_p p1b phi1 vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_p2_inv_n p2b phi2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_p2_inv_p p2b phi2 vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* s1a, phi1
xm_g1a_pre_n g1a_x p1b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g1a_pre_p g1a_x p1b vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_g1a_drv_n g1a g1a_x g1a_on vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the top-plate switches turn on only after a delayed copy of their input has risen, so the
* bottom-plate switch of the same module is closed first and the top plate never throws a
* floating bottom plate, and its domain, faster than the latches can follow. turn-off is not delayed.
xm_g1a_late g1a_on g1a_late soft_low vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_g1a_delay_n1 g1a_delay_m g1a_x vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_g1a_delay_p1 g1a_delay_m g1a_x vdrv vdrv sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc_g1a_delay g1a_delay_m vss cap_cmim w=3.6u l=3.6u  $ 20 ff on a 1 um inverter sets the delay
xm_g1a_delay_n2 g1a_late g1a_delay_m vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_g1a_delay_p2 g1a_late g1a_delay_m vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g1a_drv_p g1a g1a_x vdrv vdrv sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* s1b and s2b, lr.phi2 + hr.phi1
xm_g1b_aoi_n1 g1b_pre lr g1b_aoi_s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g1b_aoi_n2 g1b_aoi_s1 phi2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g1b_aoi_n3 g1b_pre hr g1b_aoi_s2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g1b_aoi_n4 g1b_aoi_s2 phi1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g1b_aoi_p1 g1b_aoi_m lr vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_g1b_aoi_p2 g1b_aoi_m phi2 vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_g1b_aoi_p3 g1b_pre hr g1b_aoi_m vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_g1b_aoi_p4 g1b_pre phi1 g1b_aoi_m vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_g1b_mid_n g1b_x g1b_pre vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g1b_mid_p g1b_x g1b_pre vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_g1b_drv_n g1b g1b_x g1b_on vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_g1b_late g1b_on g1b_late soft_low vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_g1b_delay_n1 g1b_delay_m g1b_x vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_g1b_delay_p1 g1b_delay_m g1b_x vdrv vdrv sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc_g1b_delay g1b_delay_m vss cap_cmim w=3.6u l=3.6u
xm_g1b_delay_n2 g1b_late g1b_delay_m vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_g1b_delay_p2 g1b_late g1b_delay_m vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g1b_drv_p g1b g1b_x vdrv vdrv sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* soft start
* the s1 pull-downs reach vss through a device gated by a ramp of about 20 us after en,
* so s1 turns on slowly and moves little charge a phase while the converter fills
xm_soft_charge soft enb vdrv vdrv sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ about 0.1 ua
xm_soft_reset soft enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc_soft soft vss cap_cmim w=36.5u l=36.5u  $ 2 pf
xm_soft_low soft_low soft vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* schmitt on the ramp, so the range change at soft_done flips the domain latches with a sharp edge
xm_soft_in_n1 soft_in_ns soft vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_soft_in_n2 soft_b soft soft_in_ns vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_soft_in_nf vdrv soft_b soft_in_ns vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_soft_in_p1 soft_in_ps soft vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_soft_in_p2 soft_b soft soft_in_ps vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_soft_in_pf vss soft_b soft_in_ps vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_soft_buf_n soft_done soft_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_soft_buf_p soft_done soft_b vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* pmos halves, high range
xm_g2ap_nand_na g2ap_pre hr g2ap_nand_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g2ap_nand_nb g2ap_nand_s phi1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g2ap_nand_pa g2ap_pre hr vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g2ap_nand_pb g2ap_pre phi1 vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g2ap_mid_n g2ap_x g2ap_pre vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm_g2ap_mid_p g2ap_x g2ap_pre vdrv vdrv sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xm_g2ap_drv_n g2ap g2ap_x vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm_g2ap_drv_p g2ap g2ap_x vdrv vdrv sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_g3ap_nand_na g3ap_pre hr g3ap_nand_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g3ap_nand_nb g3ap_nand_s phi2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g3ap_nand_pa g3ap_pre hr vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g3ap_nand_pb g3ap_pre phi2 vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g3ap_mid_n g3ap_x g3ap_pre vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm_g3ap_mid_p g3ap_x g3ap_pre vdrv vdrv sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xm_g3ap_drv_n g3ap g3ap_x g3ap_on vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm_g3ap_late g3ap_on g3ap_late vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm_g3ap_delay_n1 g3ap_delay_m g3ap_x vss vss sg13_lv_nmos w=0.3u l=0.7u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_g3ap_delay_p1 g3ap_delay_m g3ap_x vdrv vdrv sg13_lv_pmos w=0.3u l=0.7u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc_g3ap_delay g3ap_delay_m vss cap_cmim w=3.6u l=3.6u
xm_g3ap_delay_n2 g3ap_late g3ap_delay_m vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_g3ap_delay_p2 g3ap_late g3ap_delay_m vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g3ap_drv_p g3ap g3ap_x vdrv vdrv sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* bottom plates to vss
* closed while en is low, so both plates rest at vss and both domains stay refreshed
* wide low-range path, so s4a closes before s3a
xm_g4a_aoi_n1 g4a_pre lr g4a_aoi_s vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_g4a_aoi_n2 g4a_aoi_s phi2 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_g4a_aoi_n3 g4a_pre enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_g4a_aoi_p1 g4a_aoi_m lr vdrv vdrv sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xm_g4a_aoi_p2 g4a_aoi_m phi2 vdrv vdrv sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xm_g4a_aoi_p3 g4a_pre enb g4a_aoi_m vdrv sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xm_g4a_drv_n g4a g4a_pre vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_g4a_drv_p g4a g4a_pre vdrv vdrv sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u
* wider low-range path, so s4b closes before g2a, which also closes s3b
xm_g4b_aoi_n1 g4b_pre lr g4b_aoi_s1 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_g4b_aoi_n2 g4b_aoi_s1 phi1 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_g4b_aoi_n3 g4b_pre hr g4b_aoi_s2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g4b_aoi_n4 g4b_aoi_s2 phi2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g4b_aoi_n5 g4b_pre enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_g4b_aoi_p1 g4b_aoi_m1 lr vdrv vdrv sg13_lv_pmos w=3.6u l=0.13u as=1.22p ad=1.22p ps=7.88u pd=7.88u
xm_g4b_aoi_p2 g4b_aoi_m1 phi1 vdrv vdrv sg13_lv_pmos w=3.6u l=0.13u as=1.22p ad=1.22p ps=7.88u pd=7.88u
xm_g4b_aoi_p3 g4b_aoi_m2 hr g4b_aoi_m1 vdrv sg13_lv_pmos w=3.6u l=0.13u as=1.22p ad=1.22p ps=7.88u pd=7.88u
xm_g4b_aoi_p4 g4b_aoi_m2 phi2 g4b_aoi_m1 vdrv sg13_lv_pmos w=3.6u l=0.13u as=1.22p ad=1.22p ps=7.88u pd=7.88u
xm_g4b_aoi_p5 g4b_pre enb g4b_aoi_m2 vdrv sg13_lv_pmos w=3.6u l=0.13u as=1.22p ad=1.22p ps=7.88u pd=7.88u
xm_g4b_drv_n g4b g4b_pre vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_g4b_drv_p g4b g4b_pre vdrv vdrv sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u

* series stitch, high range
xm_g5_nand_na g5_pre hr g5_nand_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g5_nand_nb g5_nand_s phi2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g5_nand_pa g5_pre hr vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g5_nand_pb g5_pre phi2 vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g5_drv_n g5 g5_pre vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_g5_drv_p g5 g5_pre g5_on vdrv sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_g5_late g5_on g5_late vdrv vdrv sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_g5_delay_n1 g5_delay_m g5_pre vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_g5_delay_p1 g5_delay_m g5_pre vdrv vdrv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc_g5_delay g5_delay_m vss cap_cmim w=3.6u l=3.6u
xm_g5_delay_n2 g5_late g5_delay_m vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_g5_delay_p2 g5_late g5_delay_m vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* domain inputs
xm_a_nand_na a_pre lr a_nand_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_a_nand_nb a_nand_s phi1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_a_nand_pa a_pre lr vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_a_nand_pb a_pre phi1 vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_a_inv_n a_x a_pre vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_a_inv_p a_x a_pre vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_c_nand_na c_pre lr c_nand_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_c_nand_nb c_nand_s phi2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_c_nand_pa c_pre lr vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_c_nand_pb c_pre phi2 vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_c_inv_n c_x c_pre vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_c_inv_p c_x c_pre vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* stack nodes
* a stack node floats whenever its static input (lr, hr, en) is off, or its delayed input has
* not risen yet. 10 ff on each gives it a defined charge, and the transient no longer stops
* there when a step lands on a clock edge.
xc_hr_nand_s hr_nand_s vss cap_cmim w=2.6u l=2.6u
xc_g1b_aoi_s1 g1b_aoi_s1 vss cap_cmim w=2.6u l=2.6u
xc_g1b_aoi_s2 g1b_aoi_s2 vss cap_cmim w=2.6u l=2.6u
xc_g2ap_nand_s g2ap_nand_s vss cap_cmim w=2.6u l=2.6u
xc_g3ap_nand_s g3ap_nand_s vss cap_cmim w=2.6u l=2.6u
xc_g4a_aoi_s g4a_aoi_s vss cap_cmim w=2.6u l=2.6u
xc_g4b_aoi_s1 g4b_aoi_s1 vss cap_cmim w=2.6u l=2.6u
xc_g4b_aoi_s2 g4b_aoi_s2 vss cap_cmim w=2.6u l=2.6u
xc_g5_nand_s g5_nand_s vss cap_cmim w=2.6u l=2.6u
xc_a_nand_s a_nand_s vss cap_cmim w=2.6u l=2.6u
xc_c_nand_s c_nand_s vss cap_cmim w=2.6u l=2.6u
xc_g1b_aoi_m g1b_aoi_m vdrv cap_cmim w=2.6u l=2.6u
xc_g4a_aoi_m g4a_aoi_m vdrv cap_cmim w=2.6u l=2.6u
xc_g4b_aoi_m1 g4b_aoi_m1 vdrv cap_cmim w=2.6u l=2.6u
xc_g4b_aoi_m2 g4b_aoi_m2 vdrv cap_cmim w=2.6u l=2.6u
xc_g1a_on g1a_on vss cap_cmim w=2.6u l=2.6u
xc_g1b_on g1b_on vss cap_cmim w=2.6u l=2.6u
xc_g3ap_on g3ap_on vss cap_cmim w=2.6u l=2.6u
xc_g5_on g5_on vdrv cap_cmim w=2.6u l=2.6u

* module a floating domain, low range only
* a latch is flipped through its coupling capacitors by each edge of its input pair, and a move
* of cb_a pulls both nodes alike. nmos bodies sit at cb_a in an isolated p-well.
* the refresh latches and the s3a latch hold their state while their bottom plate moves, so
* their devices are short and a held node follows the move within its rails. the s2a and s2b
* latches keep 0.5 um devices, whose slower regeneration made the transient stop rarer.
xc_boot_a boot_a cb_a cap_cmim w=36.5u l=36.5u  $ 2 pf, so the gates of s2a and s3b take under 5 % of the boot voltage
xm_sw_a_tn sw_a_t sw_a_c cb_a cb_a sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_sw_a_tp sw_a_t sw_a_c boot_a boot_a sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_sw_a_cn sw_a_c sw_a_t cb_a cb_a sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_sw_a_cp sw_a_c sw_a_t boot_a boot_a sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc_sw_a_t sw_a_t a_x cap_cmim w=5.2u l=5.2u  $ 40 ff, several times the latch node, so an edge kicks the nodes apart by most of vdrv
xc_sw_a_c sw_a_c a_pre cap_cmim w=5.2u l=5.2u
* held off whenever phi1 is low, en low included, since no edge arrives to set a latch that
* powered up on. the cascode keeps the hold node below vdrv, so the lower device stays within
* 1.6 v while sw_a_t rides at boot_a. the hold node gets no capacitor: it charges from sw_a_t
* through the cascode and would take part of every kick.
xm_sw_a_cascode sw_a_t vdrv sw_a_hold cb_a sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_sw_a_hold sw_a_hold p1b cb_a cb_a sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc_sw_a_hold sw_a_hold cb_a cap_cmim w=1.14u l=1.14u  $ 2 ff, the smallest unit: the hold node floated between kicks and the transient stopped on the nan there, while 10 ff took part of every kick
xm_g2a_drv_n g2a sw_a_c cb_a cb_a sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_g2a_drv_p g2a sw_a_c boot_a boot_a sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_ref_a_tn ref_a_t ref_a_c cb_a cb_a sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_ref_a_tp ref_a_t ref_a_c boot_a boot_a sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_ref_a_cn ref_a_c ref_a_t cb_a cb_a sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_ref_a_cp ref_a_c ref_a_t boot_a boot_a sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc_ref_a_t ref_a_t g4a cap_cmim w=5.2u l=5.2u
xc_ref_a_c ref_a_c g4a_pre cap_cmim w=5.2u l=5.2u
* held on while g4a_pre is low. ref_a_t is high only while cb_a is grounded, so the drain
* of this vdrv-domain pmos stays within about 0.2 v of its well.
xm_ref_a_hold ref_a_t g4a_pre vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* the refresh switch has its own latch, following s4a, so it never joins vdrv to a raised boot node
xm_refresh_a boot_a ref_a_c vdrv boot_a sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* module b floating domain
xc_boot_b boot_b cb_b cap_cmim w=36.5u l=36.5u
xm_sw_b_tn sw_b_t sw_b_c cb_b cb_b sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_sw_b_tp sw_b_t sw_b_c boot_b boot_b sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_sw_b_cn sw_b_c sw_b_t cb_b cb_b sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_sw_b_cp sw_b_c sw_b_t boot_b boot_b sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc_sw_b_t sw_b_t g1b_x cap_cmim w=5.2u l=5.2u
xc_sw_b_c sw_b_c g1b_pre cap_cmim w=5.2u l=5.2u
xm_sw_b_cascode sw_b_t vdrv sw_b_hold cb_b sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_sw_b_hold sw_b_hold g1b_pre cb_b cb_b sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc_sw_b_hold sw_b_hold cb_b cap_cmim w=1.14u l=1.14u
xm_g2b_drv_n g2b sw_b_c cb_b cb_b sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm_g2b_drv_p g2b sw_b_c boot_b boot_b sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm_sw_c_tn sw_c_t sw_c_c cb_b cb_b sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_sw_c_tp sw_c_t sw_c_c boot_b boot_b sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_sw_c_cn sw_c_c sw_c_t cb_b cb_b sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_sw_c_cp sw_c_c sw_c_t boot_b boot_b sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc_sw_c_t sw_c_t c_x cap_cmim w=5.2u l=5.2u
xc_sw_c_c sw_c_c c_pre cap_cmim w=5.2u l=5.2u
* wider hold, against the short pull-up of the s3a latch
xm_sw_c_cascode sw_c_t vdrv sw_c_hold cb_b sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_sw_c_hold sw_c_hold p2b cb_b cb_b sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xc_sw_c_hold sw_c_hold cb_b cap_cmim w=1.14u l=1.14u
xm_g3a_drv_n g3a sw_c_c cb_b cb_b sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_g3a_drv_p g3a sw_c_c boot_b boot_b sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_ref_b_tn ref_b_t ref_b_c cb_b cb_b sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_ref_b_tp ref_b_t ref_b_c boot_b boot_b sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_ref_b_cn ref_b_c ref_b_t cb_b cb_b sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_ref_b_cp ref_b_c ref_b_t boot_b boot_b sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc_ref_b_t ref_b_t g4b cap_cmim w=5.2u l=5.2u
xc_ref_b_c ref_b_c g4b_pre cap_cmim w=5.2u l=5.2u
xm_ref_b_hold ref_b_t g4b_pre vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_refresh_b boot_b ref_b_c vdrv boot_b sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends
