ishex cmrr: differential against common-mode gain at 50 Hz
.include benches/dut.spice
.include benches/fixture.spice

* normal operation
vel el 0 {vdd}
vsh sh 0 0
vfs fs 0 0
vtp tp 0 0

vcm elc 0 {vdd/2}
vsp elp elc dc 0 ac 0.5
vsn eln elc dc 0 ac -0.5

* Newton starts near the common-mode level: from its own start it can miss the operating point of a
* mismatch sample at ss_cold, where the pseudo-resistor nodes sit behind some 1e13 ohm, and ngspice's
* transient fallback then leaves an unsettled state. Every floating node of the strings starts there too
.nodeset v(xdut.xp)={0.3*vdd} v(xdut.xn)={0.3*vdd} v(xdut.op)={0.3*vdd} v(xdut.on)={0.3*vdd}
.nodeset v(xdut.xframe.vgrps)={0.3*vdd} v(xdut.xframe.xrpsp.gb)={0.3*vdd} v(xdut.xframe.xrpsp.kb)={0.3*vdd} v(xdut.xframe.xrpsp.kc)={0.3*vdd} v(xdut.xframe.xrpsp.kd)={0.3*vdd} v(xdut.xframe.xrpsn.gb)={0.3*vdd} v(xdut.xframe.xrpsn.kb)={0.3*vdd} v(xdut.xframe.xrpsn.kc)={0.3*vdd} v(xdut.xframe.xrpsn.kd)={0.3*vdd}
.nodeset v(xdut.xframe.xrpsp.m1)={0.3*vdd} v(xdut.xframe.xrpsp.m2)={0.3*vdd} v(xdut.xframe.xrpsp.m3)={0.3*vdd} v(xdut.xframe.xrpsp.m4)={0.3*vdd} v(xdut.xframe.xrpsp.n1)={0.3*vdd} v(xdut.xframe.xrpsp.n2)={0.3*vdd} v(xdut.xframe.xrpsp.n3)={0.3*vdd} v(xdut.xframe.xrpsn.m1)={0.3*vdd} v(xdut.xframe.xrpsn.m2)={0.3*vdd} v(xdut.xframe.xrpsn.m3)={0.3*vdd} v(xdut.xframe.xrpsn.m4)={0.3*vdd} v(xdut.xframe.xrpsn.n1)={0.3*vdd} v(xdut.xframe.xrpsn.n2)={0.3*vdd} v(xdut.xframe.xrpsn.n3)={0.3*vdd} v(xdut.xframe.xpq)={0.3*vdd} v(xdut.xframe.xnq)={0.3*vdd}

.control
op
ac lin 1 50 50
let adm = mag(v(outp, outn))
let adm_db = db(adm)
set adm_db = "$&adm_db"
* 1 V on both electrodes, so the common-mode gain reads against the same 1 V as the differential
alter vsp acmag = 1
alter vsn acmag = 1
ac lin 1 50 50
let acm = mag(v(outp, outn))
let acm_db = db(acm)
let cmrr_db = $adm_db - acm_db
print acm_db
echo "cmrr_db = $&cmrr_db"
.endc
.end
