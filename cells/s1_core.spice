.subckt s1_core bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16
+ bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16
+ top outp outn cms cmi vcmt vcm pbias nbias vdda vss

* SAMPLING ARRAY
XCP1 tp bp1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCP2 tp bp2 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCP3 tp bp3 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCP4 tp bp4 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCP5 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCP6 tp bp6 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCP7 tp bp7 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCP8 tp bp8 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCP9 tp bp9 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCP10 tp bp10 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCP11 tp bp11 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCP12 tp bp12 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCP13 tp bp13 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCP14 tp bp14 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCP15 tp bp15 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCP16 tp bp16 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCN1 tn bn1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCN2 tn bn2 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCN3 tn bn3 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCN4 tn bn4 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCN5 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCN6 tn bn6 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCN7 tn bn7 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCN8 tn bn8 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCN9 tn bn9 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCN10 tn bn10 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCN11 tn bn11 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCN12 tn bn12 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCN13 tn bn13 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCN14 tn bn14 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCN15 tn bn15 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side
XCN16 tn bn16 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ unit, 62.5 fF: 1 pF per side

* DUMMY RING
XCD1 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD2 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD3 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD4 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD5 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD6 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD7 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD8 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD9 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD10 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD11 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD12 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD13 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD14 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD15 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD16 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD17 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD18 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD19 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD20 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD21 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD22 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD23 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD24 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD25 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD26 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD27 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8
XCD28 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ dummy unit, 6 x 10 ring around 4 x 8

* TOP-PLATE SWITCHES
XMSP tp top vcmt vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16 $ 54 ohm: 0.05 ns with 1 pF, 13 fF on the plate
XMSN tn top vcmt vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16 $ matches MSP

* FIRST PAIR
XM1P d1p tp s1p s1p sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=4 ad=5.8 as=5.8 pd=22.32 ps=32.32 $ offset: 10 um2, density of the bias gm device
XM1N d1n tn s1n s1n sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=4 ad=5.8 as=5.8 pd=22.32 ps=32.32 $ matches M1P
XMT1P s1p pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=32 nf=8 ad=9.28 as=9.28 pd=36.64 ps=44.64 $ 8 tail units, 22.4 uA at tt
XMT1N s1n pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=32 nf=8 ad=9.28 as=9.28 pd=36.64 ps=44.64 $ matches MT1P
XRS1_1 s1p rs1_1 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 3 units, 4.5k: degeneration for linearity
XRS1_2 rs1_1 rs1_2 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ degeneration unit
XRS1_3 rs1_2 s1n vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ degeneration unit
XRL1P_1 d1p rl1p_1 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 13 units, 19.5k: first-pair gain 3.25, stage gain near 7.6 with the sampled flash's smaller errors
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
XRL1P_13 rl1p_12 vss vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL1N_1 d1n rl1n_1 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 13 units, matches RL1P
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
XRL1N_13 rl1n_12 vss vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit

* SECOND PAIR
* Crossed to the outputs, so the amplifier inverts from the top plates.
XM2P outn d1p s2p s2p sky130_fd_pr__pfet_01v8 L=0.35 W=64 nf=8 ad=18.56 as=18.56 pd=68.64 ps=84.64 $ L 0.35: still saturated at 1.2 V out
XM2N outp d1n s2n s2n sky130_fd_pr__pfet_01v8 L=0.35 W=64 nf=8 ad=18.56 as=18.56 pd=68.64 ps=84.64 $ matches M2P
XMT2P s2p pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=112 nf=28 ad=32.48 as=32.48 pd=128.24 ps=136.24 $ 28 tail units: tail x R_L2 above 0.8 V at ss, -40 C
XMT2N s2n pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=112 nf=28 ad=32.48 as=32.48 pd=128.24 ps=136.24 $ matches MT2P
XRS2_1 s2p rs2_1 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 3 units, 4.5k: gain 2.5, linear to 600 mV
XRS2_2 rs2_1 rs2_2 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ degeneration unit
XRS2_3 rs2_2 s2n vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ degeneration unit
XRL2P_1 outp rl2p_1 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 6 units, 9k: tau under 5.4 ns at 0.6 pF
XRL2P_2 rl2p_1 rl2p_2 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2P_3 rl2p_2 rl2p_3 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2P_4 rl2p_3 rl2p_4 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2P_5 rl2p_4 rl2p_5 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2P_6 rl2p_5 vss vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_1 outn rl2n_1 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 6 units, matches RL2P
XRL2N_2 rl2n_1 rl2n_2 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_3 rl2n_2 rl2n_3 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_4 rl2n_3 rl2n_4 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_5 rl2n_4 rl2n_5 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit
XRL2N_6 rl2n_5 vss vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ load unit

* OUTPUT CM LOOP
XRCP_1 outp rcp1 vss sky130_fd_pr__res_high_po w=0.35 l=108 $ 212k sense: 4% load on R_L2
XRCP_2 rcp1 cms vss sky130_fd_pr__res_high_po w=0.35 l=108 $ sense unit
XRCN_1 outn rcn1 vss sky130_fd_pr__res_high_po w=0.35 l=108 $ 212k, matches RCP
XRCN_2 rcn1 cms vss sky130_fd_pr__res_high_po w=0.35 l=108 $ sense unit
XME1 mirror cmi tail vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 0.5: low gm sets the crossover; 8 um2 keeps the gate pole on cms far above it
XME2 control vcm tail vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches ME1
XMET tail nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the nbias diode, 2.8 uA: sets the crossover
XMEL1 mirror mirror vdda vdda sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 um2: CM offset under 4 mV sigma
XMEL2 control mirror vdda vdda sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches MEL1
XMCP outp control vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 $ 40 uA at ss, -40 C with control at 0.34 V
XMCN outn control vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 $ matches MCP
XCC vdda control sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1.0 pF: phase margin above 60 deg

.ends s1_core
