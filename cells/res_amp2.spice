.subckt res_amp2 tp tn outp outn cms cmi vcm pbias nbias vdda vss

* FIRST PAIR
XM1P d1p tp s1p s1p sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=4 ad=5.8 as=5.8 pd=22.32 ps=32.32 $ offset: 10 um2 as in A1, alpha 0.86 with 250 fF
XM1N d1n tn s1n s1n sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=4 ad=5.8 as=5.8 pd=22.32 ps=32.32 $ matches M1P
XMT1P s1p pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16 $ 2 tail units, 5.6 uA at tt
XMT1N s1n pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16 $ matches MT1P
XRS1_1 s1p rs1_1 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 12 units, 18k: degeneration for linearity
XRS1_2 rs1_1 rs1_2 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ degeneration unit
XRS1_3 rs1_2 rs1_3 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ degeneration unit
XRS1_4 rs1_3 rs1_4 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ degeneration unit
XRS1_5 rs1_4 rs1_5 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ degeneration unit
XRS1_6 rs1_5 rs1_6 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ degeneration unit
XRS1_7 rs1_6 rs1_7 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ degeneration unit
XRS1_8 rs1_7 rs1_8 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ degeneration unit
XRS1_9 rs1_8 rs1_9 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ degeneration unit
XRS1_10 rs1_9 rs1_10 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ degeneration unit
XRS1_11 rs1_10 rs1_11 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ degeneration unit
XRS1_12 rs1_11 s1n vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ degeneration unit
XRL1P_1 d1p rl1p_1 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 48 units, 72k: stage-2 gain near 7.4 at tt, room for the flash-2 errors
XRL1P_2 rl1p_1 rl1p_2 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_3 rl1p_2 rl1p_3 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_4 rl1p_3 rl1p_4 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_5 rl1p_4 rl1p_5 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_6 rl1p_5 rl1p_6 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_7 rl1p_6 rl1p_7 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_8 rl1p_7 rl1p_8 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_9 rl1p_8 rl1p_9 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_10 rl1p_9 rl1p_10 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_11 rl1p_10 rl1p_11 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_12 rl1p_11 rl1p_12 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_13 rl1p_12 rl1p_13 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_14 rl1p_13 rl1p_14 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_15 rl1p_14 rl1p_15 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_16 rl1p_15 rl1p_16 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_17 rl1p_16 rl1p_17 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_18 rl1p_17 rl1p_18 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_19 rl1p_18 rl1p_19 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_20 rl1p_19 rl1p_20 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_21 rl1p_20 rl1p_21 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_22 rl1p_21 rl1p_22 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_23 rl1p_22 rl1p_23 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_24 rl1p_23 rl1p_24 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_25 rl1p_24 rl1p_25 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_26 rl1p_25 rl1p_26 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_27 rl1p_26 rl1p_27 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_28 rl1p_27 rl1p_28 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_29 rl1p_28 rl1p_29 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_30 rl1p_29 rl1p_30 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_31 rl1p_30 rl1p_31 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_32 rl1p_31 rl1p_32 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_33 rl1p_32 rl1p_33 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_34 rl1p_33 rl1p_34 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_35 rl1p_34 rl1p_35 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_36 rl1p_35 rl1p_36 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_37 rl1p_36 rl1p_37 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_38 rl1p_37 rl1p_38 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_39 rl1p_38 rl1p_39 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_40 rl1p_39 rl1p_40 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_41 rl1p_40 rl1p_41 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_42 rl1p_41 rl1p_42 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_43 rl1p_42 rl1p_43 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_44 rl1p_43 rl1p_44 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_45 rl1p_44 rl1p_45 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_46 rl1p_45 rl1p_46 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_47 rl1p_46 rl1p_47 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1P_48 rl1p_47 vss vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_1 d1n rl1n_1 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 48 units, matches RL1P
XRL1N_2 rl1n_1 rl1n_2 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_3 rl1n_2 rl1n_3 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_4 rl1n_3 rl1n_4 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_5 rl1n_4 rl1n_5 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_6 rl1n_5 rl1n_6 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_7 rl1n_6 rl1n_7 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_8 rl1n_7 rl1n_8 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_9 rl1n_8 rl1n_9 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_10 rl1n_9 rl1n_10 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_11 rl1n_10 rl1n_11 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_12 rl1n_11 rl1n_12 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_13 rl1n_12 rl1n_13 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_14 rl1n_13 rl1n_14 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_15 rl1n_14 rl1n_15 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_16 rl1n_15 rl1n_16 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_17 rl1n_16 rl1n_17 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_18 rl1n_17 rl1n_18 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_19 rl1n_18 rl1n_19 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_20 rl1n_19 rl1n_20 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_21 rl1n_20 rl1n_21 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_22 rl1n_21 rl1n_22 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_23 rl1n_22 rl1n_23 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_24 rl1n_23 rl1n_24 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_25 rl1n_24 rl1n_25 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_26 rl1n_25 rl1n_26 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_27 rl1n_26 rl1n_27 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_28 rl1n_27 rl1n_28 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_29 rl1n_28 rl1n_29 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_30 rl1n_29 rl1n_30 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_31 rl1n_30 rl1n_31 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_32 rl1n_31 rl1n_32 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_33 rl1n_32 rl1n_33 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_34 rl1n_33 rl1n_34 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_35 rl1n_34 rl1n_35 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_36 rl1n_35 rl1n_36 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_37 rl1n_36 rl1n_37 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_38 rl1n_37 rl1n_38 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_39 rl1n_38 rl1n_39 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_40 rl1n_39 rl1n_40 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_41 rl1n_40 rl1n_41 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_42 rl1n_41 rl1n_42 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_43 rl1n_42 rl1n_43 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_44 rl1n_43 rl1n_44 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_45 rl1n_44 rl1n_45 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_46 rl1n_45 rl1n_46 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_47 rl1n_46 rl1n_47 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_48 rl1n_47 vss vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit

* SECOND PAIR
* Crossed to the outputs, so the amplifier inverts from the top plates.
XM2P outn d1p s2p s2p sky130_fd_pr__pfet_01v8 L=0.35 W=16 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16 $ L 0.35: still saturated at 1.2 V out
XM2N outp d1n s2n s2n sky130_fd_pr__pfet_01v8 L=0.35 W=16 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16 $ matches M2P
XMT2P s2p pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=28 nf=7 ad=8.12 as=8.12 pd=36.06 ps=36.06 $ 7 tail units: tail x R_L2 above 0.8 V at ss, -40 C
XMT2N s2n pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=28 nf=7 ad=8.12 as=8.12 pd=36.06 ps=36.06 $ matches MT2P
XRS2_1 s2p rs2_1 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 12 units, 18k: gain 2.5, linear to 600 mV
XRS2_2 rs2_1 rs2_2 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ degeneration unit
XRS2_3 rs2_2 rs2_3 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ degeneration unit
XRS2_4 rs2_3 rs2_4 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ degeneration unit
XRS2_5 rs2_4 rs2_5 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ degeneration unit
XRS2_6 rs2_5 rs2_6 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ degeneration unit
XRS2_7 rs2_6 rs2_7 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ degeneration unit
XRS2_8 rs2_7 rs2_8 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ degeneration unit
XRS2_9 rs2_8 rs2_9 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ degeneration unit
XRS2_10 rs2_9 rs2_10 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ degeneration unit
XRS2_11 rs2_10 rs2_11 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ degeneration unit
XRS2_12 rs2_11 s2n vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ degeneration unit
XRL2P_1 outp rl2p_1 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 24 units, 36k: 4x A1, settles in 47 ns with 150 fF
XRL2P_2 rl2p_1 rl2p_2 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2P_3 rl2p_2 rl2p_3 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2P_4 rl2p_3 rl2p_4 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2P_5 rl2p_4 rl2p_5 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2P_6 rl2p_5 rl2p_6 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2P_7 rl2p_6 rl2p_7 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2P_8 rl2p_7 rl2p_8 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2P_9 rl2p_8 rl2p_9 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2P_10 rl2p_9 rl2p_10 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2P_11 rl2p_10 rl2p_11 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2P_12 rl2p_11 rl2p_12 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2P_13 rl2p_12 rl2p_13 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2P_14 rl2p_13 rl2p_14 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2P_15 rl2p_14 rl2p_15 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2P_16 rl2p_15 rl2p_16 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2P_17 rl2p_16 rl2p_17 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2P_18 rl2p_17 rl2p_18 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2P_19 rl2p_18 rl2p_19 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2P_20 rl2p_19 rl2p_20 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2P_21 rl2p_20 rl2p_21 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2P_22 rl2p_21 rl2p_22 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2P_23 rl2p_22 rl2p_23 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2P_24 rl2p_23 vss vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_1 outn rl2n_1 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 24 units, matches RL2P
XRL2N_2 rl2n_1 rl2n_2 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_3 rl2n_2 rl2n_3 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_4 rl2n_3 rl2n_4 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_5 rl2n_4 rl2n_5 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_6 rl2n_5 rl2n_6 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_7 rl2n_6 rl2n_7 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_8 rl2n_7 rl2n_8 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_9 rl2n_8 rl2n_9 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_10 rl2n_9 rl2n_10 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_11 rl2n_10 rl2n_11 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_12 rl2n_11 rl2n_12 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_13 rl2n_12 rl2n_13 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_14 rl2n_13 rl2n_14 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_15 rl2n_14 rl2n_15 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_16 rl2n_15 rl2n_16 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_17 rl2n_16 rl2n_17 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_18 rl2n_17 rl2n_18 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_19 rl2n_18 rl2n_19 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_20 rl2n_19 rl2n_20 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_21 rl2n_20 rl2n_21 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_22 rl2n_21 rl2n_22 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_23 rl2n_22 rl2n_23 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_24 rl2n_23 vss vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit

* OUTPUT CM LOOP
XRCP_1 outp rcp1 vss sky130_fd_pr__res_high_po w=0.35 l=108 $ 424k sense: 8% load on R_L2
XRCP_2 rcp1 rcp2 vss sky130_fd_pr__res_high_po w=0.35 l=108 $ sense unit
XRCP_3 rcp2 rcp3 vss sky130_fd_pr__res_high_po w=0.35 l=108 $ sense unit
XRCP_4 rcp3 cms vss sky130_fd_pr__res_high_po w=0.35 l=108 $ sense unit
XRCN_1 outn rcn1 vss sky130_fd_pr__res_high_po w=0.35 l=108 $ 424k, matches RCP
XRCN_2 rcn1 rcn2 vss sky130_fd_pr__res_high_po w=0.35 l=108 $ sense unit
XRCN_3 rcn2 rcn3 vss sky130_fd_pr__res_high_po w=0.35 l=108 $ sense unit
XRCN_4 rcn3 cms vss sky130_fd_pr__res_high_po w=0.35 l=108 $ sense unit
XME1 mirror cmi tail vss sky130_fd_pr__nfet_01v8 L=3 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ W/L 0.5: low gm sets the crossover; 4.5 um2 keeps the gate pole on cms far above it
XME2 control vcm tail vss sky130_fd_pr__nfet_01v8 L=3 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches ME1
XMET tail nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ quarter of the nbias diode, 1.4 uA: sets the crossover
XMEL1 mirror mirror vdda vdda sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 um2: CM offset under 4 mV sigma
XMEL2 control mirror vdda vdda sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches MEL1
XMCP outp control vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA at ss, -40 C with control at 0.34 V
XMCN outn control vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches MCP
XCC vdda control sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4 $ 1.2 pF: phase margin above 60 deg

* WIRING
CWOP outp vss 10f $ wire estimate, output inside the cell
CWON outn vss 10f $ wire estimate, output inside the cell

.ends res_amp2
