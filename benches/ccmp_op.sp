Comparator operating point in auto-zero and compare
.param strobe_width=224n sig_prev=0 sig_test=0 d_prev=1 d_test=1
.csparam vdd_level={vdd}

.include $ROOT/benches/include/ccmp_fixture.inc
.include $ROOT/benches/include/ccmp_clocks.inc

.control

* save what the headroom needs
* Device values need the schematic, because signoff renumbers extracted devices.
save @m.xdut.xaz_inv_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xaz_inv_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xaz_inv_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xaz_inv_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xaz_buf_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xaz_buf_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xaz_buf_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xaz_buf_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xaz_late_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xaz_late_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xaz_late_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xaz_late_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xazd_inv_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xazd_inv_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xazd_inv_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xazd_inv_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xazd_buf_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xazd_buf_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xazd_buf_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xazd_buf_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xazd_late_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xazd_late_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xazd_late_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xazd_late_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xstrobe_inv_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xstrobe_inv_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xstrobe_inv_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xstrobe_inv_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xstrobe_buf_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xstrobe_buf_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xstrobe_buf_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xstrobe_buf_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xlate_nand_n1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xlate_nand_n1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xlate_nand_n2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xlate_nand_n2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xlate_nand_p1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xlate_nand_p1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xlate_nand_p2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xlate_nand_p2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xsteer_nand_n1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsteer_nand_n1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xsteer_nand_n2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsteer_nand_n2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xsteer_nand_p1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsteer_nand_p1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xsteer_nand_p2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsteer_nand_p2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xsteer_inv_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsteer_inv_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xsteer_inv_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsteer_inv_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xsw_bp_in.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsw_bp_in.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xsw_bn_in.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsw_bn_in.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xsw_an_in.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsw_an_in.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xsw_ap_in.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsw_ap_in.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xsw_bp_dummy.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsw_bp_dummy.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xsw_bn_dummy.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsw_bn_dummy.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcatch_bias_src.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcatch_bias_src.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcatch_bias_upper.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcatch_bias_upper.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcatch_bias_lower.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcatch_bias_lower.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xdummy_src.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xdummy_src.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xdummy_cas.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xdummy_cas.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xdummy_diode.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xdummy_diode.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xdummy_catch.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xdummy_catch.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xin_src_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xin_src_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xin_cas_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xin_cas_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xin_diode_p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xin_diode_p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xin_catch_p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xin_catch_p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xin_copy_p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xin_copy_p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xin_src_n.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xin_src_n.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xin_cas_n.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xin_cas_n.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xin_diode_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xin_diode_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xin_catch_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xin_catch_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xin_copy_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xin_copy_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xrm1_load_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xrm1_load_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xgm1_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xgm1_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xs1_p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs1_p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xs1_dummy_p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs1_dummy_p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xrm1_load_n.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xrm1_load_n.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xgm1_n.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xgm1_n.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xs1_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs1_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xs1_dummy_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs1_dummy_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xtail_sink_cas.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtail_sink_cas.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xtail_sink.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtail_sink.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xtail_diode.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xtail_diode.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xgm2_src.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xgm2_src.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xgm2_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xgm2_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xgm2_n.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xgm2_n.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xfold_p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xfold_p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xfold_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xfold_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xfold_copy_p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xfold_copy_p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xfold_copy_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xfold_copy_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xrm3_load_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xrm3_load_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xrm3_load_n.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xrm3_load_n.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xgm3_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xgm3_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xgm3_n.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xgm3_n.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xs4_p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs4_p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xs4_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs4_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xs4_dummy_p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs4_dummy_p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xs4_dummy_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs4_dummy_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xlatch_tail.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xlatch_tail.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xlatch_in_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xlatch_in_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xlatch_in_n.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xlatch_in_n.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xlatch_pcross_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xlatch_pcross_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xlatch_pcross_n.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xlatch_pcross_n.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xlatch_ncross_p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xlatch_ncross_p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xlatch_ncross_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xlatch_ncross_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xlatch_reset_p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xlatch_reset_p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xlatch_reset_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xlatch_reset_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xlatch_clear_p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xlatch_clear_p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xlatch_clear_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xlatch_clear_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xhold_q_n1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xhold_q_n1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xhold_q_n2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xhold_q_n2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xhold_q_p1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xhold_q_p1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xhold_q_p2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xhold_q_p2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xhold_qb_n1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xhold_qb_n1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xhold_qb_n2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xhold_qb_n2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xhold_qb_p1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xhold_qb_p1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xhold_qb_p2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xhold_qb_p2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xd_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xd_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xd_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xd_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xdb_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xdb_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xdb_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xdb_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xs1_p.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xs1_n.msky130_fd_pr__nfet_01v8[gds]
save v(xdut.x_p) v(xdut.x_n) v(xdut.dummy) v(xdut.n1_p) v(xdut.n3_p) v(xdut.g1_p) v(xdut.g3_p)
tran 0.5n 1u

* print the headroom of every device late in auto-zero and late in compare
let headroom = abs(@m.xdut.xaz_inv_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xaz_inv_n.msky130_fd_pr__nfet_01v8[vdsat])
meas tran az_inv_n_az find headroom at=700n
meas tran az_inv_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xaz_inv_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xaz_inv_p.msky130_fd_pr__pfet_01v8[vdsat])
meas tran az_inv_p_az find headroom at=700n
meas tran az_inv_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xaz_buf_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xaz_buf_n.msky130_fd_pr__nfet_01v8[vdsat])
meas tran az_buf_n_az find headroom at=700n
meas tran az_buf_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xaz_buf_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xaz_buf_p.msky130_fd_pr__pfet_01v8[vdsat])
meas tran az_buf_p_az find headroom at=700n
meas tran az_buf_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xaz_late_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xaz_late_n.msky130_fd_pr__nfet_01v8[vdsat])
meas tran az_late_n_az find headroom at=700n
meas tran az_late_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xaz_late_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xaz_late_p.msky130_fd_pr__pfet_01v8[vdsat])
meas tran az_late_p_az find headroom at=700n
meas tran az_late_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xazd_inv_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xazd_inv_n.msky130_fd_pr__nfet_01v8[vdsat])
meas tran azd_inv_n_az find headroom at=700n
meas tran azd_inv_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xazd_inv_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xazd_inv_p.msky130_fd_pr__pfet_01v8[vdsat])
meas tran azd_inv_p_az find headroom at=700n
meas tran azd_inv_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xazd_buf_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xazd_buf_n.msky130_fd_pr__nfet_01v8[vdsat])
meas tran azd_buf_n_az find headroom at=700n
meas tran azd_buf_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xazd_buf_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xazd_buf_p.msky130_fd_pr__pfet_01v8[vdsat])
meas tran azd_buf_p_az find headroom at=700n
meas tran azd_buf_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xazd_late_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xazd_late_n.msky130_fd_pr__nfet_01v8[vdsat])
meas tran azd_late_n_az find headroom at=700n
meas tran azd_late_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xazd_late_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xazd_late_p.msky130_fd_pr__pfet_01v8[vdsat])
meas tran azd_late_p_az find headroom at=700n
meas tran azd_late_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xstrobe_inv_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xstrobe_inv_n.msky130_fd_pr__nfet_01v8[vdsat])
meas tran strobe_inv_n_az find headroom at=700n
meas tran strobe_inv_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xstrobe_inv_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xstrobe_inv_p.msky130_fd_pr__pfet_01v8[vdsat])
meas tran strobe_inv_p_az find headroom at=700n
meas tran strobe_inv_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xstrobe_buf_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xstrobe_buf_n.msky130_fd_pr__nfet_01v8[vdsat])
meas tran strobe_buf_n_az find headroom at=700n
meas tran strobe_buf_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xstrobe_buf_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xstrobe_buf_p.msky130_fd_pr__pfet_01v8[vdsat])
meas tran strobe_buf_p_az find headroom at=700n
meas tran strobe_buf_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xlate_nand_n1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xlate_nand_n1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran late_nand_n1_az find headroom at=700n
meas tran late_nand_n1_cmp find headroom at=950n
let headroom = abs(@m.xdut.xlate_nand_n2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xlate_nand_n2.msky130_fd_pr__nfet_01v8[vdsat])
meas tran late_nand_n2_az find headroom at=700n
meas tran late_nand_n2_cmp find headroom at=950n
let headroom = abs(@m.xdut.xlate_nand_p1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xlate_nand_p1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran late_nand_p1_az find headroom at=700n
meas tran late_nand_p1_cmp find headroom at=950n
let headroom = abs(@m.xdut.xlate_nand_p2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xlate_nand_p2.msky130_fd_pr__pfet_01v8[vdsat])
meas tran late_nand_p2_az find headroom at=700n
meas tran late_nand_p2_cmp find headroom at=950n
let headroom = abs(@m.xdut.xsteer_nand_n1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsteer_nand_n1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran steer_nand_n1_az find headroom at=700n
meas tran steer_nand_n1_cmp find headroom at=950n
let headroom = abs(@m.xdut.xsteer_nand_n2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsteer_nand_n2.msky130_fd_pr__nfet_01v8[vdsat])
meas tran steer_nand_n2_az find headroom at=700n
meas tran steer_nand_n2_cmp find headroom at=950n
let headroom = abs(@m.xdut.xsteer_nand_p1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsteer_nand_p1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran steer_nand_p1_az find headroom at=700n
meas tran steer_nand_p1_cmp find headroom at=950n
let headroom = abs(@m.xdut.xsteer_nand_p2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsteer_nand_p2.msky130_fd_pr__pfet_01v8[vdsat])
meas tran steer_nand_p2_az find headroom at=700n
meas tran steer_nand_p2_cmp find headroom at=950n
let headroom = abs(@m.xdut.xsteer_inv_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsteer_inv_n.msky130_fd_pr__nfet_01v8[vdsat])
meas tran steer_inv_n_az find headroom at=700n
meas tran steer_inv_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xsteer_inv_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsteer_inv_p.msky130_fd_pr__pfet_01v8[vdsat])
meas tran steer_inv_p_az find headroom at=700n
meas tran steer_inv_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xsw_bp_in.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsw_bp_in.msky130_fd_pr__nfet_01v8[vdsat])
meas tran sw_bp_in_az find headroom at=700n
meas tran sw_bp_in_cmp find headroom at=950n
let headroom = abs(@m.xdut.xsw_bn_in.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsw_bn_in.msky130_fd_pr__nfet_01v8[vdsat])
meas tran sw_bn_in_az find headroom at=700n
meas tran sw_bn_in_cmp find headroom at=950n
let headroom = abs(@m.xdut.xsw_an_in.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsw_an_in.msky130_fd_pr__nfet_01v8[vdsat])
meas tran sw_an_in_az find headroom at=700n
meas tran sw_an_in_cmp find headroom at=950n
let headroom = abs(@m.xdut.xsw_ap_in.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsw_ap_in.msky130_fd_pr__nfet_01v8[vdsat])
meas tran sw_ap_in_az find headroom at=700n
meas tran sw_ap_in_cmp find headroom at=950n
let headroom = abs(@m.xdut.xsw_bp_dummy.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsw_bp_dummy.msky130_fd_pr__nfet_01v8[vdsat])
meas tran sw_bp_dummy_az find headroom at=700n
meas tran sw_bp_dummy_cmp find headroom at=950n
let headroom = abs(@m.xdut.xsw_bn_dummy.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsw_bn_dummy.msky130_fd_pr__nfet_01v8[vdsat])
meas tran sw_bn_dummy_az find headroom at=700n
meas tran sw_bn_dummy_cmp find headroom at=950n
let headroom = abs(@m.xdut.xcatch_bias_src.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcatch_bias_src.msky130_fd_pr__pfet_01v8[vdsat])
meas tran catch_bias_src_az find headroom at=700n
meas tran catch_bias_src_cmp find headroom at=950n
let headroom = abs(@m.xdut.xcatch_bias_upper.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcatch_bias_upper.msky130_fd_pr__nfet_01v8[vdsat])
meas tran catch_bias_upper_az find headroom at=700n
meas tran catch_bias_upper_cmp find headroom at=950n
let headroom = abs(@m.xdut.xcatch_bias_lower.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcatch_bias_lower.msky130_fd_pr__nfet_01v8[vdsat])
meas tran catch_bias_lower_az find headroom at=700n
meas tran catch_bias_lower_cmp find headroom at=950n
let headroom = abs(@m.xdut.xdummy_src.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdummy_src.msky130_fd_pr__pfet_01v8[vdsat])
meas tran dummy_src_az find headroom at=700n
meas tran dummy_src_cmp find headroom at=950n
let headroom = abs(@m.xdut.xdummy_cas.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdummy_cas.msky130_fd_pr__pfet_01v8[vdsat])
meas tran dummy_cas_az find headroom at=700n
meas tran dummy_cas_cmp find headroom at=950n
let headroom = abs(@m.xdut.xdummy_diode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xdummy_diode.msky130_fd_pr__nfet_01v8[vdsat])
meas tran dummy_diode_az find headroom at=700n
meas tran dummy_diode_cmp find headroom at=950n
let headroom = abs(@m.xdut.xdummy_catch.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xdummy_catch.msky130_fd_pr__nfet_01v8[vdsat])
meas tran dummy_catch_az find headroom at=700n
meas tran dummy_catch_cmp find headroom at=950n
let headroom = abs(@m.xdut.xin_src_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xin_src_p.msky130_fd_pr__pfet_01v8[vdsat])
meas tran in_src_p_az find headroom at=700n
meas tran in_src_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xin_cas_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xin_cas_p.msky130_fd_pr__pfet_01v8[vdsat])
meas tran in_cas_p_az find headroom at=700n
meas tran in_cas_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xin_diode_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xin_diode_p.msky130_fd_pr__nfet_01v8[vdsat])
meas tran in_diode_p_az find headroom at=700n
meas tran in_diode_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xin_catch_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xin_catch_p.msky130_fd_pr__nfet_01v8[vdsat])
meas tran in_catch_p_az find headroom at=700n
meas tran in_catch_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xin_copy_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xin_copy_p.msky130_fd_pr__nfet_01v8[vdsat])
meas tran in_copy_p_az find headroom at=700n
meas tran in_copy_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xin_src_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xin_src_n.msky130_fd_pr__pfet_01v8[vdsat])
meas tran in_src_n_az find headroom at=700n
meas tran in_src_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xin_cas_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xin_cas_n.msky130_fd_pr__pfet_01v8[vdsat])
meas tran in_cas_n_az find headroom at=700n
meas tran in_cas_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xin_diode_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xin_diode_n.msky130_fd_pr__nfet_01v8[vdsat])
meas tran in_diode_n_az find headroom at=700n
meas tran in_diode_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xin_catch_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xin_catch_n.msky130_fd_pr__nfet_01v8[vdsat])
meas tran in_catch_n_az find headroom at=700n
meas tran in_catch_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xin_copy_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xin_copy_n.msky130_fd_pr__nfet_01v8[vdsat])
meas tran in_copy_n_az find headroom at=700n
meas tran in_copy_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xrm1_load_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xrm1_load_p.msky130_fd_pr__pfet_01v8[vdsat])
meas tran rm1_load_p_az find headroom at=700n
meas tran rm1_load_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xgm1_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xgm1_p.msky130_fd_pr__pfet_01v8[vdsat])
meas tran gm1_p_az find headroom at=700n
meas tran gm1_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xs1_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs1_p.msky130_fd_pr__nfet_01v8[vdsat])
meas tran s1_p_az find headroom at=700n
meas tran s1_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xs1_dummy_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs1_dummy_p.msky130_fd_pr__nfet_01v8[vdsat])
meas tran s1_dummy_p_az find headroom at=700n
meas tran s1_dummy_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xrm1_load_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xrm1_load_n.msky130_fd_pr__pfet_01v8[vdsat])
meas tran rm1_load_n_az find headroom at=700n
meas tran rm1_load_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xgm1_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xgm1_n.msky130_fd_pr__pfet_01v8[vdsat])
meas tran gm1_n_az find headroom at=700n
meas tran gm1_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xs1_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs1_n.msky130_fd_pr__nfet_01v8[vdsat])
meas tran s1_n_az find headroom at=700n
meas tran s1_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xs1_dummy_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs1_dummy_n.msky130_fd_pr__nfet_01v8[vdsat])
meas tran s1_dummy_n_az find headroom at=700n
meas tran s1_dummy_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xtail_sink_cas.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtail_sink_cas.msky130_fd_pr__nfet_01v8[vdsat])
meas tran tail_sink_cas_az find headroom at=700n
meas tran tail_sink_cas_cmp find headroom at=950n
let headroom = abs(@m.xdut.xtail_sink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtail_sink.msky130_fd_pr__nfet_01v8[vdsat])
meas tran tail_sink_az find headroom at=700n
meas tran tail_sink_cmp find headroom at=950n
let headroom = abs(@m.xdut.xtail_diode.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtail_diode.msky130_fd_pr__pfet_01v8[vdsat])
meas tran tail_diode_az find headroom at=700n
meas tran tail_diode_cmp find headroom at=950n
let headroom = abs(@m.xdut.xgm2_src.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xgm2_src.msky130_fd_pr__pfet_01v8[vdsat])
meas tran gm2_src_az find headroom at=700n
meas tran gm2_src_cmp find headroom at=950n
let headroom = abs(@m.xdut.xgm2_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xgm2_p.msky130_fd_pr__pfet_01v8[vdsat])
meas tran gm2_p_az find headroom at=700n
meas tran gm2_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xgm2_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xgm2_n.msky130_fd_pr__pfet_01v8[vdsat])
meas tran gm2_n_az find headroom at=700n
meas tran gm2_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xfold_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfold_p.msky130_fd_pr__nfet_01v8[vdsat])
meas tran fold_p_az find headroom at=700n
meas tran fold_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xfold_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfold_n.msky130_fd_pr__nfet_01v8[vdsat])
meas tran fold_n_az find headroom at=700n
meas tran fold_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xfold_copy_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfold_copy_p.msky130_fd_pr__nfet_01v8[vdsat])
meas tran fold_copy_p_az find headroom at=700n
meas tran fold_copy_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xfold_copy_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfold_copy_n.msky130_fd_pr__nfet_01v8[vdsat])
meas tran fold_copy_n_az find headroom at=700n
meas tran fold_copy_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xrm3_load_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xrm3_load_p.msky130_fd_pr__pfet_01v8[vdsat])
meas tran rm3_load_p_az find headroom at=700n
meas tran rm3_load_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xrm3_load_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xrm3_load_n.msky130_fd_pr__pfet_01v8[vdsat])
meas tran rm3_load_n_az find headroom at=700n
meas tran rm3_load_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xgm3_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xgm3_p.msky130_fd_pr__pfet_01v8[vdsat])
meas tran gm3_p_az find headroom at=700n
meas tran gm3_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xgm3_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xgm3_n.msky130_fd_pr__pfet_01v8[vdsat])
meas tran gm3_n_az find headroom at=700n
meas tran gm3_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xs4_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs4_p.msky130_fd_pr__nfet_01v8[vdsat])
meas tran s4_p_az find headroom at=700n
meas tran s4_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xs4_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs4_n.msky130_fd_pr__nfet_01v8[vdsat])
meas tran s4_n_az find headroom at=700n
meas tran s4_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xs4_dummy_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs4_dummy_p.msky130_fd_pr__nfet_01v8[vdsat])
meas tran s4_dummy_p_az find headroom at=700n
meas tran s4_dummy_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xs4_dummy_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs4_dummy_n.msky130_fd_pr__nfet_01v8[vdsat])
meas tran s4_dummy_n_az find headroom at=700n
meas tran s4_dummy_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xlatch_tail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xlatch_tail.msky130_fd_pr__pfet_01v8[vdsat])
meas tran latch_tail_az find headroom at=700n
meas tran latch_tail_cmp find headroom at=950n
let headroom = abs(@m.xdut.xlatch_in_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xlatch_in_p.msky130_fd_pr__pfet_01v8[vdsat])
meas tran latch_in_p_az find headroom at=700n
meas tran latch_in_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xlatch_in_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xlatch_in_n.msky130_fd_pr__pfet_01v8[vdsat])
meas tran latch_in_n_az find headroom at=700n
meas tran latch_in_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xlatch_pcross_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xlatch_pcross_p.msky130_fd_pr__pfet_01v8[vdsat])
meas tran latch_pcross_p_az find headroom at=700n
meas tran latch_pcross_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xlatch_pcross_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xlatch_pcross_n.msky130_fd_pr__pfet_01v8[vdsat])
meas tran latch_pcross_n_az find headroom at=700n
meas tran latch_pcross_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xlatch_ncross_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xlatch_ncross_p.msky130_fd_pr__nfet_01v8[vdsat])
meas tran latch_ncross_p_az find headroom at=700n
meas tran latch_ncross_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xlatch_ncross_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xlatch_ncross_n.msky130_fd_pr__nfet_01v8[vdsat])
meas tran latch_ncross_n_az find headroom at=700n
meas tran latch_ncross_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xlatch_reset_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xlatch_reset_p.msky130_fd_pr__nfet_01v8[vdsat])
meas tran latch_reset_p_az find headroom at=700n
meas tran latch_reset_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xlatch_reset_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xlatch_reset_n.msky130_fd_pr__nfet_01v8[vdsat])
meas tran latch_reset_n_az find headroom at=700n
meas tran latch_reset_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xlatch_clear_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xlatch_clear_p.msky130_fd_pr__nfet_01v8[vdsat])
meas tran latch_clear_p_az find headroom at=700n
meas tran latch_clear_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xlatch_clear_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xlatch_clear_n.msky130_fd_pr__nfet_01v8[vdsat])
meas tran latch_clear_n_az find headroom at=700n
meas tran latch_clear_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xhold_q_n1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xhold_q_n1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran hold_q_n1_az find headroom at=700n
meas tran hold_q_n1_cmp find headroom at=950n
let headroom = abs(@m.xdut.xhold_q_n2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xhold_q_n2.msky130_fd_pr__nfet_01v8[vdsat])
meas tran hold_q_n2_az find headroom at=700n
meas tran hold_q_n2_cmp find headroom at=950n
let headroom = abs(@m.xdut.xhold_q_p1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xhold_q_p1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran hold_q_p1_az find headroom at=700n
meas tran hold_q_p1_cmp find headroom at=950n
let headroom = abs(@m.xdut.xhold_q_p2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xhold_q_p2.msky130_fd_pr__pfet_01v8[vdsat])
meas tran hold_q_p2_az find headroom at=700n
meas tran hold_q_p2_cmp find headroom at=950n
let headroom = abs(@m.xdut.xhold_qb_n1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xhold_qb_n1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran hold_qb_n1_az find headroom at=700n
meas tran hold_qb_n1_cmp find headroom at=950n
let headroom = abs(@m.xdut.xhold_qb_n2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xhold_qb_n2.msky130_fd_pr__nfet_01v8[vdsat])
meas tran hold_qb_n2_az find headroom at=700n
meas tran hold_qb_n2_cmp find headroom at=950n
let headroom = abs(@m.xdut.xhold_qb_p1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xhold_qb_p1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran hold_qb_p1_az find headroom at=700n
meas tran hold_qb_p1_cmp find headroom at=950n
let headroom = abs(@m.xdut.xhold_qb_p2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xhold_qb_p2.msky130_fd_pr__pfet_01v8[vdsat])
meas tran hold_qb_p2_az find headroom at=700n
meas tran hold_qb_p2_cmp find headroom at=950n
let headroom = abs(@m.xdut.xd_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xd_n.msky130_fd_pr__nfet_01v8[vdsat])
meas tran d_n_az find headroom at=700n
meas tran d_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xd_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xd_p.msky130_fd_pr__pfet_01v8[vdsat])
meas tran d_p_az find headroom at=700n
meas tran d_p_cmp find headroom at=950n
let headroom = abs(@m.xdut.xdb_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xdb_n.msky130_fd_pr__nfet_01v8[vdsat])
meas tran db_n_az find headroom at=700n
meas tran db_n_cmp find headroom at=950n
let headroom = abs(@m.xdut.xdb_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xdb_p.msky130_fd_pr__pfet_01v8[vdsat])
meas tran db_p_az find headroom at=700n
meas tran db_p_cmp find headroom at=950n

* read the storage switch and the input nodes
let s1_resistance = 1 / @m.xdut.xs1_p.msky130_fd_pr__nfet_01v8[gds]
meas tran s1_ron_ohm find s1_resistance at=700n
meas tran x_p_az_v find v(xdut.x_p) at=700n
meas tran x_p_cmp_v find v(xdut.x_p) at=950n
meas tran dummy_cmp_v find v(xdut.dummy) at=950n
meas tran n1_p_az_v find v(xdut.n1_p) at=700n
meas tran n3_p_az_v find v(xdut.n3_p) at=700n
meas tran g1_p_az_v find v(xdut.g1_p) at=700n
meas tran g3_p_az_v find v(xdut.g3_p) at=700n
.endc
.end
