* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* REFERENCES
vrefp_src refp_src 0 1.2
rrefp refp_src vrefp 10
crefp vrefp 0 100n
vrefn_src refn_src 0 0.6
rrefn refn_src vrefn 10
crefn vrefn 0 100n
vcm_src cm_src 0 0.9
rcm cm_src vcm 10
ccm vcm 0 100n
vcmt_src cmt_src 0 0.2
rcmt cmt_src vcmt 10
ccmt vcmt 0 100n
