.subckt s2_array bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16
+ bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16
+ top tp tn vcmt vss

* SAMPLING ARRAY
XCP1 tp bp1 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCP2 tp bp2 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCP3 tp bp3 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCP4 tp bp4 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCP5 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCP6 tp bp6 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCP7 tp bp7 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCP8 tp bp8 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCP9 tp bp9 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCP10 tp bp10 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCP11 tp bp11 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCP12 tp bp12 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCP13 tp bp13 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCP14 tp bp14 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCP15 tp bp15 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCP16 tp bp16 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCN1 tn bn1 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCN2 tn bn2 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCN3 tn bn3 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCN4 tn bn4 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCN5 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCN6 tn bn6 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCN7 tn bn7 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCN8 tn bn8 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCN9 tn bn9 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCN10 tn bn10 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCN11 tn bn11 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCN12 tn bn12 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCN13 tn bn13 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCN14 tn bn14 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCN15 tn bn15 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side
XCN16 tn bn16 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ unit, 15.6 fF: 250 fF per side

* DUMMY RING
XCD1 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD2 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD3 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD4 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD5 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD6 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD7 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD8 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD9 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD10 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD11 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD12 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD13 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD14 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD15 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD16 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD17 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD18 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD19 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD20 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD21 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD22 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD23 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD24 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD25 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD26 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD27 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8
XCD28 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645 $ dummy unit, 6 x 10 ring around 4 x 8

* TOP-PLATE SWITCHES
XMSP tp top vcmt vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 216 ohm, quarter of stage 1: 0.05 ns with 250 fF
XMSN tn top vcmt vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches MSP

* WIRING
CWTP tp vss 5f $ wire estimate, top plate to A2
CWTN tn vss 5f $ wire estimate, top plate to A2

.ends s2_array
