* comparator
.subckt comparator vdda vss inp inn inp_ff strobe run bit bit_b

* tail switch
XMtail tail strobe vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ carries both pairs, fast evaluation

* main pair on v2
XMin_p stage_n inp tail vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit width, small for little kickback
XMin_n stage_p inn tail vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit width, small for little kickback

* feed-forward pair on v1, 1.5 times the main pair
XMff_p stage_n inp_ff tail vss sg13_hv_nmos w=1.5u l=0.5u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u $ sets k = 1.5
XMff_n stage_p inn tail vss sg13_hv_nmos w=1.5u l=0.5u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u $ sets k = 1.5

* regenerative latch
XMlat_nn out_n out_p stage_n vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ fast regeneration, small kickback
XMlat_np out_p out_n stage_p vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ fast regeneration, small kickback
XMlat_pn out_n out_p vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ restores the high side to vdda
XMlat_pp out_p out_n vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ restores the high side to vdda

* precharge while strobe is low
XMpre_on out_n strobe vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ resets in well under the precharge time
XMpre_op out_p strobe vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ resets in well under the precharge time
XMpre_sn stage_n strobe vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ clears the memory of the last decision
XMpre_sp stage_p strobe vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ clears the memory of the last decision

* equal output buffers
XMbuf_nn decide_one out_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ same load on both latch outputs
XMbuf_np decide_one out_n vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same load on both latch outputs
XMbuf_pn decide_zero out_p vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ same load on both latch outputs
XMbuf_pp decide_zero out_p vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ same load on both latch outputs

* set only with run high, reset side matched to it
XMset_na set_n decide_one set_mid vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ series pair, twice minimum
XMset_nb set_mid run vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ series pair, twice minimum
XMset_pa set_n decide_one vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ small pull-up
XMset_pb set_n run vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ small pull-up
XMrst_na reset_n decide_zero rst_mid vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ series pair, twice minimum
XMrst_nb rst_mid vdda vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ series pair, twice minimum
XMrst_pa reset_n decide_zero vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ small pull-up
XMrst_pb reset_n vdda vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ matches the set gate, always off

* NAND latch, run low forces bit = 0
XMq_na bit set_n q_mid vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair, drives the bit route
XMq_nb q_mid bit_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair, drives the bit route
XMq_pa bit set_n vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drives the bit switches of integrator1
XMq_pb bit bit_b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drives the bit switches of integrator1
XMqb_na bit_b reset_n qb_mid1 vss sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u $ stack of three, wider
XMqb_nb qb_mid1 bit qb_mid2 vss sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u $ stack of three, wider
XMqb_nc qb_mid2 run vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u $ stack of three, wider
XMqb_pa bit_b reset_n vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drives the bit switches of integrator1
XMqb_pb bit_b bit vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drives the bit switches of integrator1
XMqb_pc bit_b run vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ reset while run is low

* wire loads
Cw_inp inp vss 3f $ wire estimate
Cw_inn inn vss 3f $ wire estimate
Cw_inp_ff inp_ff vss 3f $ wire estimate
Cw_strobe strobe vss 3f $ wire estimate
Cw_run run vss 3f $ wire estimate
Cw_bit bit vss 10f $ wire estimate
Cw_bit_b bit_b vss 10f $ wire estimate
.ends comparator
