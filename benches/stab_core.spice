* bench copy of ishex_core with the loops broken at the OTA outputs for double injection
.param vinjp=0 vinjn=0 iinjp=0 iinjn=0
.subckt ishex_core vdd vss xp xn op on vcm vbp vbpc vbn vbnc
xota vdd vss xp xn oap oan cmc vbp vbpc vbn vbnc ishex_ota
xcmfb vdd vss op on vcm cmc vbp ishex_cmfb
cwcmc cmc vss 5f

* series voltage and shunt current injection on each side
vinjp op oap dc 0 ac {vinjp}
vinjn on oan dc 0 ac {vinjn}
iinjp 0 op dc 0 ac {iinjp}
iinjn 0 on dc 0 ac {iinjn}
.ends ishex_core
