.subckt driver vdrv vss cb_a cb_b phi1 phi2 en high_range g1a g1b g2a g2ap g2b g3a g3ap g4a g4b g5

* enable and range decode
xm_en_inv_n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_en_inv_p enb en vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_en_buf_n en_x enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_en_buf_p en_x enb vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_hr_inv_n hrb high_range vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_hr_inv_p hrb high_range vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_hr_buf_n hr_x hrb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_hr_buf_p hr_x hrb vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_lr_en_na lr_en enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_lr_en_nb lr_en hr_x vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_lr_en_pa lr_en_s enb vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_lr_en_pb lr_en hr_x lr_en_s vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_hr_en_na hr_en enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_hr_en_nb hr_en hrb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_hr_en_pa hr_en_s enb vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_hr_en_pb hr_en hrb hr_en_s vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* phase 1 edge pulses
xm_p1_inv_n p1b phi1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_p1_inv_p p1b phi1 vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_p1_buf_n p1 p1b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_p1_buf_p p1 p1b vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_p1_delay1_n p1d1 p1 vss vss sg13_lv_nmos w=0.15u l=1.1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_p1_delay1_p p1d1 p1 vdrv vdrv sg13_lv_pmos w=0.3u l=1.1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_p1_delay2_n p1d2 p1d1 vss vss sg13_lv_nmos w=0.15u l=1.1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_p1_delay2_p p1d2 p1d1 vdrv vdrv sg13_lv_pmos w=0.3u l=1.1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_p1_delay3_n p1d3 p1d2 vss vss sg13_lv_nmos w=0.15u l=1.1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_p1_delay3_p p1d3 p1d2 vdrv vdrv sg13_lv_pmos w=0.3u l=1.1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_p1_delay4_n p1d4 p1d3 vss vss sg13_lv_nmos w=0.15u l=1.1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_p1_delay4_p p1d4 p1d3 vdrv vdrv sg13_lv_pmos w=0.3u l=1.1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_p1_dinv_n p1db p1d4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_p1_dinv_p p1db p1d4 vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_p1_rise_na p1r p1b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_p1_rise_nb p1r p1d4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_p1_rise_pa p1_rise_s p1b vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_p1_rise_pb p1r p1d4 p1_rise_s vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_p1_fall_na p1f p1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_p1_fall_nb p1f p1db vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_p1_fall_pa p1_fall_s p1 vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_p1_fall_pb p1f p1db p1_fall_s vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* phase 2 edge pulses
xm_p2_inv_n p2b phi2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_p2_inv_p p2b phi2 vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_p2_buf_n p2 p2b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_p2_buf_p p2 p2b vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_p2_delay1_n p2d1 p2 vss vss sg13_lv_nmos w=0.15u l=1.1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_p2_delay1_p p2d1 p2 vdrv vdrv sg13_lv_pmos w=0.3u l=1.1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_p2_delay2_n p2d2 p2d1 vss vss sg13_lv_nmos w=0.15u l=1.1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_p2_delay2_p p2d2 p2d1 vdrv vdrv sg13_lv_pmos w=0.3u l=1.1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_p2_delay3_n p2d3 p2d2 vss vss sg13_lv_nmos w=0.15u l=1.1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_p2_delay3_p p2d3 p2d2 vdrv vdrv sg13_lv_pmos w=0.3u l=1.1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_p2_delay4_n p2d4 p2d3 vss vss sg13_lv_nmos w=0.15u l=1.1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_p2_delay4_p p2d4 p2d3 vdrv vdrv sg13_lv_pmos w=0.3u l=1.1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_p2_dinv_n p2db p2d4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_p2_dinv_p p2db p2d4 vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_p2_rise_na p2r p2b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_p2_rise_nb p2r p2d4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_p2_rise_pa p2_rise_s p2b vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_p2_rise_pb p2r p2d4 p2_rise_s vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_p2_fall_na p2f p2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_p2_fall_nb p2f p2db vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_p2_fall_pa p2_fall_s p2 vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_p2_fall_pb p2f p2db p2_fall_s vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* latches are set and cleared by edge pulses only. a pull-down left on would draw
* current from vout through the clamped latch node for the rest of the phase.
* the module a latch is cleared at every phi1 fall, which also holds it off in the high range.
xm_rst_a_or_na rst_a_nor p1f vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_rst_a_or_nb rst_a_nor enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_rst_a_or_pa rst_a_or_s p1f vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_rst_a_or_pb rst_a_nor enb rst_a_or_s vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_rst_a_drv_n rst_a rst_a_nor vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_rst_a_drv_p rst_a rst_a_nor vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_rst_c_or_na rst_c_nor p2f vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_rst_c_or_nb rst_c_nor enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_rst_c_or_pa rst_c_or_s p2f vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_rst_c_or_pb rst_c_nor enb rst_c_or_s vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_rst_c_drv_n rst_c rst_c_nor vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_rst_c_drv_p rst_c rst_c_nor vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_rst_b_mux_na1 rst_b_aoi hr_x rst_b_mux_sa vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_rst_b_mux_na2 rst_b_mux_sa p1f vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_rst_b_mux_nb1 rst_b_aoi hrb rst_b_mux_sb vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_rst_b_mux_nb2 rst_b_mux_sb p2f vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_rst_b_mux_pa1 rst_b_mux_m hr_x vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_rst_b_mux_pa2 rst_b_mux_m p1f vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_rst_b_mux_pb1 rst_b_aoi hrb rst_b_mux_m vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_rst_b_mux_pb2 rst_b_aoi p2f rst_b_mux_m vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_rst_b_or_na rst_b rst_b_aoi rst_b_or_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_rst_b_or_nb rst_b_or_s en_x vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_rst_b_or_pa rst_b rst_b_aoi vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_rst_b_or_pb rst_b en_x vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_set_a_and_na set_a_nand p1r set_a_and_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_set_a_and_nb set_a_and_s lr_en vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_set_a_and_pa set_a_nand p1r vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_set_a_and_pb set_a_nand lr_en vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_set_a_drv_n set_a set_a_nand vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_set_a_drv_p set_a set_a_nand vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_set_c_and_na set_c_nand p2r set_c_and_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_set_c_and_nb set_c_and_s lr_en vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_set_c_and_pa set_c_nand p2r vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_set_c_and_pb set_c_nand lr_en vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_set_c_drv_n set_c set_c_nand vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_set_c_drv_p set_c set_c_nand vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_set_b_mux_na1 set_b_aoi hr_en set_b_mux_sa vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_set_b_mux_na2 set_b_mux_sa p1r vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_set_b_mux_nb1 set_b_aoi lr_en set_b_mux_sb vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_set_b_mux_nb2 set_b_mux_sb p2r vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_set_b_mux_pa1 set_b_mux_m hr_en vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_set_b_mux_pa2 set_b_mux_m p1r vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_set_b_mux_pb1 set_b_aoi lr_en set_b_mux_m vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_set_b_mux_pb2 set_b_aoi p2r set_b_mux_m vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_set_b_drv_n set_b set_b_aoi vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_set_b_drv_p set_b set_b_aoi vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_ref_a_or_na ref_a_set set_c_nand ref_a_or_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_ref_a_or_nb ref_a_or_s vdrv vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_ref_a_or_pa ref_a_set set_c_nand vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_ref_a_or_pb ref_a_set vdrv vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_ref_b_mux_na1 ref_b_aoi hr_en ref_b_mux_sa vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_ref_b_mux_na2 ref_b_mux_sa p2r vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_ref_b_mux_nb1 ref_b_aoi lr_en ref_b_mux_sb vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_ref_b_mux_nb2 ref_b_mux_sb p1r vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_ref_b_mux_pa1 ref_b_mux_m hr_en vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_ref_b_mux_pa2 ref_b_mux_m p2r vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_ref_b_mux_pb1 ref_b_aoi lr_en ref_b_mux_m vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_ref_b_mux_pb2 ref_b_aoi p1r ref_b_mux_m vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_ref_b_or_na ref_b_set ref_b_aoi ref_b_or_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_ref_b_or_nb ref_b_or_s vdrv vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_ref_b_or_pa ref_b_set ref_b_aoi vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_ref_b_or_pb ref_b_set vdrv vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_ref_b_rmux_na1 ref_b_raoi hr_x ref_b_rmux_sa vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_ref_b_rmux_na2 ref_b_rmux_sa p2f vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_ref_b_rmux_nb1 ref_b_raoi hrb ref_b_rmux_sb vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_ref_b_rmux_nb2 ref_b_rmux_sb p1f vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_ref_b_rmux_pa1 ref_b_rmux_m hr_x vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_ref_b_rmux_pa2 ref_b_rmux_m p2f vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_ref_b_rmux_pb1 ref_b_raoi hrb ref_b_rmux_m vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_ref_b_rmux_pb2 ref_b_raoi p1f ref_b_rmux_m vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_ref_b_rdrv_n ref_b_rst ref_b_raoi vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_ref_b_rdrv_p ref_b_rst ref_b_raoi vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_rep1_and_na rep1_nand p1r rep1_and_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_rep1_and_nb rep1_and_s en_x vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_rep1_and_pa rep1_nand p1r vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_rep1_and_pb rep1_nand en_x vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_rep1_drv_n rep1_set rep1_nand vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_rep1_drv_p rep1_set rep1_nand vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_rep2_and_na rep2_nand p2r rep2_and_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_rep2_and_nb rep2_and_s en_x vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_rep2_and_pa rep2_nand p2r vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_rep2_and_pb rep2_nand en_x vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_rep2_drv_n rep2_set rep2_nand vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_rep2_drv_p rep2_set rep2_nand vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* module a floating domain
* nmos bodies in the domain stay at vss. this costs threshold but needs no isolated well.
xc_boot_a boot_a cb_a cap_cmim w=25.8u l=25.8u
xm_sw_a_l1_n a_on a_on_b cb_a vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_sw_a_l1_p a_on a_on_b boot_a boot_a sg13_lv_pmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_sw_a_l2_n a_on_b a_on cb_a vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_sw_a_l2_p a_on_b a_on boot_a boot_a sg13_lv_pmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_sw_a_set_cas a_on_b vdrv sw_a_set_m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_sw_a_set_pulse sw_a_set_m set_a vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_sw_a_rst_cas a_on vdrv sw_a_rst_m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_sw_a_rst_pulse sw_a_rst_m rst_a vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* weak pull-up on purpose, copied in the replica buffer
xm_g2a_drv_n g2a a_on_b cb_a vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_g2a_drv_p g2a a_on_b boot_a boot_a sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* the refresh switch has its own latch, set after s4a closes and cleared when phi2 ends,
* so that boot_a does not discharge into vdrv while cb_a rises.
xm_ref_a_l1_n ra_on ra_on_b cb_a vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_ref_a_l1_p ra_on ra_on_b boot_a boot_a sg13_lv_pmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_ref_a_l2_n ra_on_b ra_on cb_a vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_ref_a_l2_p ra_on_b ra_on boot_a boot_a sg13_lv_pmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_ref_a_set_cas ra_on_b vdrv ref_a_set_m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_ref_a_set_pulse ref_a_set_m ref_a_set vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_ref_a_rst_cas ra_on vdrv ref_a_rst_m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_ref_a_rst_pulse ref_a_rst_m p2f vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* en low clears the refresh latch, so a restart with charged plates keeps its boot charge
xm_ref_a_off_cas ra_on vdrv ref_a_off_m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_ref_a_off ref_a_off_m enb vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_ref_a_inv1_n ra_x ra_on_b cb_a vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_ref_a_inv1_p ra_x ra_on_b boot_a boot_a sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_ref_a_inv2_n ra_gate ra_x cb_a vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_ref_a_inv2_p ra_gate ra_x boot_a boot_a sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_refresh_a boot_a ra_gate vdrv boot_a sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* module b floating domain
xc_boot_b boot_b cb_b cap_cmim w=25.8u l=25.8u
xm_sw_b_l1_n b_on b_on_b cb_b vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_sw_b_l1_p b_on b_on_b boot_b boot_b sg13_lv_pmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_sw_b_l2_n b_on_b b_on cb_b vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_sw_b_l2_p b_on_b b_on boot_b boot_b sg13_lv_pmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_sw_b_set_cas b_on_b vdrv sw_b_set_m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_sw_b_set_pulse sw_b_set_m set_b vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_sw_b_rst_cas b_on vdrv sw_b_rst_m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_sw_b_rst_pulse sw_b_rst_m rst_b vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_g2b_drv_n g2b b_on_b cb_b vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_g2b_drv_p g2b b_on_b boot_b boot_b sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_sw_c_l1_n c_on c_on_b cb_b vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_sw_c_l1_p c_on c_on_b boot_b boot_b sg13_lv_pmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_sw_c_l2_n c_on_b c_on cb_b vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_sw_c_l2_p c_on_b c_on boot_b boot_b sg13_lv_pmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_sw_c_set_cas c_on_b vdrv sw_c_set_m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_sw_c_set_pulse sw_c_set_m set_c vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_sw_c_rst_cas c_on vdrv sw_c_rst_m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_sw_c_rst_pulse sw_c_rst_m rst_c vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_g3a_drv_n g3a c_on_b cb_b vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_g3a_drv_p g3a c_on_b boot_b boot_b sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_ref_b_l1_n rb_on rb_on_b cb_b vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_ref_b_l1_p rb_on rb_on_b boot_b boot_b sg13_lv_pmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_ref_b_l2_n rb_on_b rb_on cb_b vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_ref_b_l2_p rb_on_b rb_on boot_b boot_b sg13_lv_pmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_ref_b_set_cas rb_on_b vdrv ref_b_set_m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_ref_b_set_pulse ref_b_set_m ref_b_set vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_ref_b_rst_cas rb_on vdrv ref_b_rst_m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_ref_b_rst_pulse ref_b_rst_m ref_b_rst vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* en low clears the refresh latch, so a restart with charged plates keeps its boot charge
xm_ref_b_off_cas rb_on vdrv ref_b_off_m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_ref_b_off ref_b_off_m enb vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_ref_b_inv1_n rb_x rb_on_b cb_b vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_ref_b_inv1_p rb_x rb_on_b boot_b boot_b sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_ref_b_inv2_n rb_gate rb_x cb_b vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_ref_b_inv2_p rb_gate rb_x boot_b boot_b sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_refresh_b boot_b rb_gate vdrv boot_b sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* replica latches repeat the shifter delay in the vdrv domain. s1 and the high-range
* switches close only after the replica flips. s4 takes the replica before its slow buffer,
* so that it closes ahead of the s3 nmos and does not let a charged plate swing below vss.
xm_rep1_l1_n r1_on r1_on_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_rep1_l1_p r1_on r1_on_b vdrv vdrv sg13_lv_pmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_rep1_l2_n r1_on_b r1_on vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_rep1_l2_p r1_on_b r1_on vdrv vdrv sg13_lv_pmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_rep1_set_cas r1_on_b vdrv rep1_set_m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_rep1_set_pulse rep1_set_m rep1_set vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_rep1_rst_cas r1_on vdrv rep1_rst_m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_rep1_rst_pulse rep1_rst_m rst_a vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_rep1_buf_n r1_x r1_on_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_rep1_buf_p r1_x r1_on_b vdrv vdrv sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_rep1_early_n r1_e r1_on_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_rep1_early_p r1_e r1_on_b vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_rep1_load vss r1_x vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xm_rep1_trim1_n r1_y r1_x vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_rep1_trim1_p r1_y r1_x vdrv vdrv sg13_lv_pmos w=0.6u l=0.6u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_rep1_trim2_n r1 r1_y vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_rep1_trim2_p r1 r1_y vdrv vdrv sg13_lv_pmos w=0.6u l=0.6u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_rep2_l1_n r2_on r2_on_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_rep2_l1_p r2_on r2_on_b vdrv vdrv sg13_lv_pmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_rep2_l2_n r2_on_b r2_on vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_rep2_l2_p r2_on_b r2_on vdrv vdrv sg13_lv_pmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_rep2_set_cas r2_on_b vdrv rep2_set_m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_rep2_set_pulse rep2_set_m rep2_set vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_rep2_rst_cas r2_on vdrv rep2_rst_m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_rep2_rst_pulse rep2_rst_m rst_c vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_rep2_buf_n r2_x r2_on_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_rep2_buf_p r2_x r2_on_b vdrv vdrv sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_rep2_early_n r2_e r2_on_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_rep2_early_p r2_e r2_on_b vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_rep2_load vss r2_x vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xm_rep2_trim1_n r2_y r2_x vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_rep2_trim1_p r2_y r2_x vdrv vdrv sg13_lv_pmos w=0.6u l=0.6u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_rep2_trim2_n r2 r2_y vss vss sg13_lv_nmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_rep2_trim2_p r2 r2_y vdrv vdrv sg13_lv_pmos w=0.6u l=0.6u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* turn-on delay
xm_on1_and_na on1b p1 on1_and_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_on1_and_nb on1_and_s r1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_on1_and_pa on1b p1 vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_on1_and_pb on1b r1 vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_on1_inv_n on1 on1b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_on1_inv_p on1 on1b vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_on2_and_na on2b p2 on2_and_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_on2_and_nb on2_and_s r2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_on2_and_pa on2b p2 vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_on2_and_pb on2b r2 vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_on2_inv_n on2 on2b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_on2_inv_p on2 on2b vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_early1_and_na early1b p1 early1_and_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_early1_and_nb early1_and_s r1_e vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_early1_and_pa early1b p1 vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_early1_and_pb early1b r1_e vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_early1_inv_n early1 early1b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_early1_inv_p early1 early1b vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_early2_and_na early2b p2 early2_and_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_early2_and_nb early2_and_s r2_e vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_early2_and_pa early2b p2 vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_early2_and_pb early2b r2_e vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_early2_inv_n early2 early2b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_early2_inv_p early2 early2b vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* plain gate drivers
xm_g1b_mux_na1 g1b_pre hr_x g1b_mux_sa vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g1b_mux_na2 g1b_mux_sa on1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g1b_mux_nb1 g1b_pre hrb g1b_mux_sb vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g1b_mux_nb2 g1b_mux_sb on2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g1b_mux_pa1 g1b_mux_m hr_x vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_g1b_mux_pa2 g1b_mux_m on1 vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_g1b_mux_pb1 g1b_pre hrb g1b_mux_m vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_g1b_mux_pb2 g1b_pre on2 g1b_mux_m vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_g1a_buf1_n g1a_x on1b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g1a_buf1_p g1a_x on1b vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_g1a_buf2_n g1a g1a_x vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_g1a_buf2_p g1a g1a_x vdrv vdrv sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_g1b_buf1_n g1b_x g1b_pre vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g1b_buf1_p g1b_x g1b_pre vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_g1b_buf2_n g1b g1b_x vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_g1b_buf2_p g1b g1b_x vdrv vdrv sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_g2ap_and_na g2ap_pre hr_x g2ap_and_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g2ap_and_nb g2ap_and_s on1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g2ap_and_pa g2ap_pre hr_x vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g2ap_and_pb g2ap_pre on1 vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g2ap_buf1_n g2ap_x g2ap_pre vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm_g2ap_buf1_p g2ap_x g2ap_pre vdrv vdrv sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xm_g2ap_buf2_n g2ap g2ap_x vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm_g2ap_buf2_p g2ap g2ap_x vdrv vdrv sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_g3ap_and_na g3ap_pre hr_x g3ap_and_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g3ap_and_nb g3ap_and_s on2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g3ap_and_pa g3ap_pre hr_x vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g3ap_and_pb g3ap_pre on2 vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g3ap_buf1_n g3ap_x g3ap_pre vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm_g3ap_buf1_p g3ap_x g3ap_pre vdrv vdrv sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xm_g3ap_buf2_n g3ap g3ap_x vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm_g3ap_buf2_p g3ap g3ap_x vdrv vdrv sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_g4a_and_na g4a_pre hrb g4a_and_s vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g4a_and_nb g4a_and_s early2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g4a_and_pa g4a_pre hrb vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g4a_and_pb g4a_pre early2 vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g4a_buf_n g4a g4a_pre vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_g4a_buf_p g4a g4a_pre vdrv vdrv sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_g4b_mux_na1 g4b_pre hr_x g4b_mux_sa vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g4b_mux_na2 g4b_mux_sa early2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g4b_mux_nb1 g4b_pre hrb g4b_mux_sb vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g4b_mux_nb2 g4b_mux_sb early1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g4b_mux_pa1 g4b_mux_m hr_x vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_g4b_mux_pa2 g4b_mux_m early2 vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_g4b_mux_pb1 g4b_pre hrb g4b_mux_m vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_g4b_mux_pb2 g4b_pre early1 g4b_mux_m vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_g4b_buf_n g4b g4b_pre vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_g4b_buf_p g4b g4b_pre vdrv vdrv sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_g5_and_na g5_pre hr_x g5_and_s vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_g5_and_nb g5_and_s on2 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_g5_and_pa g5_pre hr_x vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_g5_and_pb g5_pre on2 vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm_g5_buf_n g5 g5_pre vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_g5_buf_p g5 g5_pre vdrv vdrv sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends
