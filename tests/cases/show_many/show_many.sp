many devices with long hierarchical names
xdut in out vdd 0 ishex_many
vdd vdd 0 {vdd}
vin in 0 dc 0.9
.control
op
show m : w l nf m gm id > show_m.txt
listing e > listing.txt
echo "x_v = 1"
.endc
.end
