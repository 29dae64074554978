.subckt ishex_core vdd vss xp xn op on vcm vbp vbpc vbn vbnc
xota vdd vss xp xn op on cmc vbp vbpc vbn vbnc ishex_ota
xcmfb vdd vss op on vcm cmc vbp ishex_cmfb
cwcmc cmc vss 5f
.ends ishex_core
