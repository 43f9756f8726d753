.subckt labile_tile vin vdrv vctl vss vout vref en high_range

xbias vctl vss en nbias bias
xota vctl vss vref vout nbias itrack soft_done vctrl ota
xvco vctl vss en vctrl phi1 phi2 itrack vco
xdriver vdrv vss cb_a cb_b phi1 phi2 en high_range g1a g1b g2a g2ap g2b g3a g3ap g4a g4b g5 soft_done driver
xtile vin vout vss ct_a cb_a ct_b cb_b g1a g1b g2a g2ap g2b g3a g3ap g4a g4b g5 tile

* supply decoupling, each with a series resistor near sqrt(l/c) of a 1 nh package lead,
* so the lead rings out within a cycle instead of ringing at every switching edge
xc_decouple_vin vin decouple_vin cap_cmim w=25.8u l=25.8u m=20
xr_decouple_vin decouple_vin vss vss rsil w=2u l=0.8u
xc_decouple_vdrv vdrv decouple_vdrv cap_cmim w=25.8u l=25.8u m=10
xr_decouple_vdrv decouple_vdrv vss vss rsil w=1.5u l=0.95u
xc_decouple_vctl vctl decouple_vctl cap_cmim w=25.8u l=25.8u m=10
xr_decouple_vctl decouple_vctl vss vss rsil w=1.5u l=0.95u

* bottom plates, metal5 over substrate: 7 af/um2 on 26700 um2 plus fringe
c_bottom_a cb_a vss 0.3p
c_bottom_b cb_b vss 0.3p

* long gate nets across the tile
c_wire_g1a g1a vss 15f
c_wire_g1b g1b vss 15f
c_wire_g2a g2a vss 25f
c_wire_g2ap g2ap vss 15f
c_wire_g2b g2b vss 15f
c_wire_g3a g3a vss 15f
c_wire_g3ap g3ap vss 15f
c_wire_g4a g4a vss 15f
c_wire_g4b g4b vss 15f
c_wire_g5 g5 vss 15f

* control nets
c_wire_phi1 phi1 vss 10f
c_wire_phi2 phi2 vss 10f
c_wire_vctrl vctrl vss 5f
c_wire_itrack itrack vss 5f

.ends labile_tile
