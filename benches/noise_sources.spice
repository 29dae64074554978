* junction and channel noise that .noise leaves out
* written by python3 -m ishex.noise from the netlists; the control block below sets each
* resistor to R = 4kT/S from the operating point, at the circuit temperature
bnoise_temperature noise_temperature 0 v=temper

* reset
rreset_swp_mreset_x_d nreset_swp_mreset_x_d 0 1e15
vreset_swp_mreset_x_d nreset_swp_mreset_x_d 0 0
freset_swp_mreset_x_d xdut.xframe.xswp.fs_mid xdut.xp vreset_swp_mreset_x_d 1
rreset_swp_mreset_out_s nreset_swp_mreset_out_s 0 1e15
vreset_swp_mreset_out_s nreset_swp_mreset_out_s 0 0
freset_swp_mreset_out_s 0 xdut.xframe.xswp.fs_mid vreset_swp_mreset_out_s 1
rreset_swp_mreset_mid_d nreset_swp_mreset_mid_d 0 1e15
vreset_swp_mreset_mid_d nreset_swp_mreset_mid_d 0 0
freset_swp_mreset_mid_d 0 xdut.xframe.xswp.fs_mid vreset_swp_mreset_mid_d 1
rreset_swn_mreset_x_d nreset_swn_mreset_x_d 0 1e15
vreset_swn_mreset_x_d nreset_swn_mreset_x_d 0 0
freset_swn_mreset_x_d xdut.xframe.xswn.fs_mid xdut.xn vreset_swn_mreset_x_d 1
rreset_swn_mreset_out_s nreset_swn_mreset_out_s 0 1e15
vreset_swn_mreset_out_s nreset_swn_mreset_out_s 0 0
freset_swn_mreset_out_s 0 xdut.xframe.xswn.fs_mid vreset_swn_mreset_out_s 1
rreset_swn_mreset_mid_d nreset_swn_mreset_mid_d 0 1e15
vreset_swn_mreset_mid_d nreset_swn_mreset_mid_d 0 0
freset_swn_mreset_mid_d 0 xdut.xframe.xswn.fs_mid vreset_swn_mreset_mid_d 1

* string
rstring_rpsp_m1a_s nstring_rpsp_m1a_s 0 1e15
vstring_rpsp_m1a_s nstring_rpsp_m1a_s 0 0
fstring_rpsp_m1a_s xdut.xframe.xpq xdut.xframe.xrpsp.m1 vstring_rpsp_m1a_s 1
rstring_rpsp_m1b_s nstring_rpsp_m1b_s 0 1e15
vstring_rpsp_m1b_s nstring_rpsp_m1b_s 0 0
fstring_rpsp_m1b_s xdut.xframe.xrpsp.n1 xdut.xframe.xrpsp.m1 vstring_rpsp_m1b_s 1
rstring_rpsp_m2a_s nstring_rpsp_m2a_s 0 1e15
vstring_rpsp_m2a_s nstring_rpsp_m2a_s 0 0
fstring_rpsp_m2a_s xdut.xframe.xrpsp.n1 xdut.xframe.xrpsp.m2 vstring_rpsp_m2a_s 1
rstring_rpsp_m2b_s nstring_rpsp_m2b_s 0 1e15
vstring_rpsp_m2b_s nstring_rpsp_m2b_s 0 0
fstring_rpsp_m2b_s xdut.xframe.xrpsp.n2 xdut.xframe.xrpsp.m2 vstring_rpsp_m2b_s 1
rstring_rpsp_m3a_s nstring_rpsp_m3a_s 0 1e15
vstring_rpsp_m3a_s nstring_rpsp_m3a_s 0 0
fstring_rpsp_m3a_s xdut.xframe.xrpsp.n2 xdut.xframe.xrpsp.m3 vstring_rpsp_m3a_s 1
rstring_rpsp_m3b_s nstring_rpsp_m3b_s 0 1e15
vstring_rpsp_m3b_s nstring_rpsp_m3b_s 0 0
fstring_rpsp_m3b_s xdut.xframe.xrpsp.n3 xdut.xframe.xrpsp.m3 vstring_rpsp_m3b_s 1
rstring_rpsp_m4a_s nstring_rpsp_m4a_s 0 1e15
vstring_rpsp_m4a_s nstring_rpsp_m4a_s 0 0
fstring_rpsp_m4a_s xdut.xframe.xrpsp.n3 xdut.xframe.xrpsp.m4 vstring_rpsp_m4a_s 1
rstring_rpsp_m4b_s nstring_rpsp_m4b_s 0 1e15
vstring_rpsp_m4b_s nstring_rpsp_m4b_s 0 0
fstring_rpsp_m4b_s xdut.op xdut.xframe.xrpsp.m4 vstring_rpsp_m4b_s 1
rstring_rpsp_m4l_d nstring_rpsp_m4l_d 0 1e15
vstring_rpsp_m4l_d nstring_rpsp_m4l_d 0 0
fstring_rpsp_m4l_d xdut.xframe.vgrps xdut.xframe.xrpsp.kb vstring_rpsp_m4l_d 1
rstring_rpsp_m4m_d nstring_rpsp_m4m_d 0 1e15
vstring_rpsp_m4m_d nstring_rpsp_m4m_d 0 0
fstring_rpsp_m4m_d xdut.xframe.xrpsp.kc xdut.xframe.xrpsp.kb vstring_rpsp_m4m_d 1
rstring_rpsp_m4n_d nstring_rpsp_m4n_d 0 1e15
vstring_rpsp_m4n_d nstring_rpsp_m4n_d 0 0
fstring_rpsp_m4n_d xdut.xframe.xrpsp.kc xdut.xframe.xrpsp.kd vstring_rpsp_m4n_d 1
rstring_rpsp_m4p_d nstring_rpsp_m4p_d 0 1e15
vstring_rpsp_m4p_d nstring_rpsp_m4p_d 0 0
fstring_rpsp_m4p_d xdut.xframe.xrpsp.gb xdut.xframe.xrpsp.kd vstring_rpsp_m4p_d 1
rstring_rpsp_mpre_gb_vg_s nstring_rpsp_mpre_gb_vg_s 0 1e15
vstring_rpsp_mpre_gb_vg_s nstring_rpsp_mpre_gb_vg_s 0 0
fstring_rpsp_mpre_gb_vg_s xdut.xframe.vgrps xdut.xframe.xrpsp.gb vstring_rpsp_mpre_gb_vg_s 1
rstring_rpsp_mpre_kb_vg_s nstring_rpsp_mpre_kb_vg_s 0 1e15
vstring_rpsp_mpre_kb_vg_s nstring_rpsp_mpre_kb_vg_s 0 0
fstring_rpsp_mpre_kb_vg_s xdut.xframe.vgrps xdut.xframe.xrpsp.kb vstring_rpsp_mpre_kb_vg_s 1
rstring_rpsp_mpre_kc_vg_s nstring_rpsp_mpre_kc_vg_s 0 1e15
vstring_rpsp_mpre_kc_vg_s nstring_rpsp_mpre_kc_vg_s 0 0
fstring_rpsp_mpre_kc_vg_s xdut.xframe.vgrps xdut.xframe.xrpsp.kc vstring_rpsp_mpre_kc_vg_s 1
rstring_rpsp_mpre_kd_vg_s nstring_rpsp_mpre_kd_vg_s 0 1e15
vstring_rpsp_mpre_kd_vg_s nstring_rpsp_mpre_kd_vg_s 0 0
fstring_rpsp_mpre_kd_vg_s xdut.xframe.vgrps xdut.xframe.xrpsp.kd vstring_rpsp_mpre_kd_vg_s 1
rstring_rpsp_mpre_gb_node_d nstring_rpsp_mpre_gb_node_d 0 1e15
vstring_rpsp_mpre_gb_node_d nstring_rpsp_mpre_gb_node_d 0 0
fstring_rpsp_mpre_gb_node_d xdut.xframe.xrpsp.gb xdut.xframe.vgrps vstring_rpsp_mpre_gb_node_d 1
rstring_rpsn_m1a_s nstring_rpsn_m1a_s 0 1e15
vstring_rpsn_m1a_s nstring_rpsn_m1a_s 0 0
fstring_rpsn_m1a_s xdut.xframe.xnq xdut.xframe.xrpsn.m1 vstring_rpsn_m1a_s 1
rstring_rpsn_m1b_s nstring_rpsn_m1b_s 0 1e15
vstring_rpsn_m1b_s nstring_rpsn_m1b_s 0 0
fstring_rpsn_m1b_s xdut.xframe.xrpsn.n1 xdut.xframe.xrpsn.m1 vstring_rpsn_m1b_s 1
rstring_rpsn_m2a_s nstring_rpsn_m2a_s 0 1e15
vstring_rpsn_m2a_s nstring_rpsn_m2a_s 0 0
fstring_rpsn_m2a_s xdut.xframe.xrpsn.n1 xdut.xframe.xrpsn.m2 vstring_rpsn_m2a_s 1
rstring_rpsn_m2b_s nstring_rpsn_m2b_s 0 1e15
vstring_rpsn_m2b_s nstring_rpsn_m2b_s 0 0
fstring_rpsn_m2b_s xdut.xframe.xrpsn.n2 xdut.xframe.xrpsn.m2 vstring_rpsn_m2b_s 1
rstring_rpsn_m3a_s nstring_rpsn_m3a_s 0 1e15
vstring_rpsn_m3a_s nstring_rpsn_m3a_s 0 0
fstring_rpsn_m3a_s xdut.xframe.xrpsn.n2 xdut.xframe.xrpsn.m3 vstring_rpsn_m3a_s 1
rstring_rpsn_m3b_s nstring_rpsn_m3b_s 0 1e15
vstring_rpsn_m3b_s nstring_rpsn_m3b_s 0 0
fstring_rpsn_m3b_s xdut.xframe.xrpsn.n3 xdut.xframe.xrpsn.m3 vstring_rpsn_m3b_s 1
rstring_rpsn_m4a_s nstring_rpsn_m4a_s 0 1e15
vstring_rpsn_m4a_s nstring_rpsn_m4a_s 0 0
fstring_rpsn_m4a_s xdut.xframe.xrpsn.n3 xdut.xframe.xrpsn.m4 vstring_rpsn_m4a_s 1
rstring_rpsn_m4b_s nstring_rpsn_m4b_s 0 1e15
vstring_rpsn_m4b_s nstring_rpsn_m4b_s 0 0
fstring_rpsn_m4b_s xdut.on xdut.xframe.xrpsn.m4 vstring_rpsn_m4b_s 1
rstring_rpsn_m4l_d nstring_rpsn_m4l_d 0 1e15
vstring_rpsn_m4l_d nstring_rpsn_m4l_d 0 0
fstring_rpsn_m4l_d xdut.xframe.vgrps xdut.xframe.xrpsn.kb vstring_rpsn_m4l_d 1
rstring_rpsn_m4m_d nstring_rpsn_m4m_d 0 1e15
vstring_rpsn_m4m_d nstring_rpsn_m4m_d 0 0
fstring_rpsn_m4m_d xdut.xframe.xrpsn.kc xdut.xframe.xrpsn.kb vstring_rpsn_m4m_d 1
rstring_rpsn_m4n_d nstring_rpsn_m4n_d 0 1e15
vstring_rpsn_m4n_d nstring_rpsn_m4n_d 0 0
fstring_rpsn_m4n_d xdut.xframe.xrpsn.kc xdut.xframe.xrpsn.kd vstring_rpsn_m4n_d 1
rstring_rpsn_m4p_d nstring_rpsn_m4p_d 0 1e15
vstring_rpsn_m4p_d nstring_rpsn_m4p_d 0 0
fstring_rpsn_m4p_d xdut.xframe.xrpsn.gb xdut.xframe.xrpsn.kd vstring_rpsn_m4p_d 1
rstring_rpsn_mpre_gb_vg_s nstring_rpsn_mpre_gb_vg_s 0 1e15
vstring_rpsn_mpre_gb_vg_s nstring_rpsn_mpre_gb_vg_s 0 0
fstring_rpsn_mpre_gb_vg_s xdut.xframe.vgrps xdut.xframe.xrpsn.gb vstring_rpsn_mpre_gb_vg_s 1
rstring_rpsn_mpre_kb_vg_s nstring_rpsn_mpre_kb_vg_s 0 1e15
vstring_rpsn_mpre_kb_vg_s nstring_rpsn_mpre_kb_vg_s 0 0
fstring_rpsn_mpre_kb_vg_s xdut.xframe.vgrps xdut.xframe.xrpsn.kb vstring_rpsn_mpre_kb_vg_s 1
rstring_rpsn_mpre_kc_vg_s nstring_rpsn_mpre_kc_vg_s 0 1e15
vstring_rpsn_mpre_kc_vg_s nstring_rpsn_mpre_kc_vg_s 0 0
fstring_rpsn_mpre_kc_vg_s xdut.xframe.vgrps xdut.xframe.xrpsn.kc vstring_rpsn_mpre_kc_vg_s 1
rstring_rpsn_mpre_kd_vg_s nstring_rpsn_mpre_kd_vg_s 0 1e15
vstring_rpsn_mpre_kd_vg_s nstring_rpsn_mpre_kd_vg_s 0 0
fstring_rpsn_mpre_kd_vg_s xdut.xframe.vgrps xdut.xframe.xrpsn.kd vstring_rpsn_mpre_kd_vg_s 1
rstring_rpsn_mpre_gb_node_d nstring_rpsn_mpre_gb_node_d 0 1e15
vstring_rpsn_mpre_gb_node_d nstring_rpsn_mpre_gb_node_d 0 0
fstring_rpsn_mpre_gb_node_d xdut.xframe.xrpsn.gb xdut.xframe.vgrps vstring_rpsn_mpre_gb_node_d 1

* channel
rchannel_rpsp_m1a nchannel_rpsp_m1a 0 1e15
vchannel_rpsp_m1a nchannel_rpsp_m1a 0 0
fchannel_rpsp_m1a xdut.xframe.xpq xdut.xframe.xrpsp.m1 vchannel_rpsp_m1a 1
rchannel_rpsp_m1b nchannel_rpsp_m1b 0 1e15
vchannel_rpsp_m1b nchannel_rpsp_m1b 0 0
fchannel_rpsp_m1b xdut.xframe.xrpsp.n1 xdut.xframe.xrpsp.m1 vchannel_rpsp_m1b 1
rchannel_rpsp_m2a nchannel_rpsp_m2a 0 1e15
vchannel_rpsp_m2a nchannel_rpsp_m2a 0 0
fchannel_rpsp_m2a xdut.xframe.xrpsp.n1 xdut.xframe.xrpsp.m2 vchannel_rpsp_m2a 1
rchannel_rpsp_m2b nchannel_rpsp_m2b 0 1e15
vchannel_rpsp_m2b nchannel_rpsp_m2b 0 0
fchannel_rpsp_m2b xdut.xframe.xrpsp.n2 xdut.xframe.xrpsp.m2 vchannel_rpsp_m2b 1
rchannel_rpsp_m3a nchannel_rpsp_m3a 0 1e15
vchannel_rpsp_m3a nchannel_rpsp_m3a 0 0
fchannel_rpsp_m3a xdut.xframe.xrpsp.n2 xdut.xframe.xrpsp.m3 vchannel_rpsp_m3a 1
rchannel_rpsp_m3b nchannel_rpsp_m3b 0 1e15
vchannel_rpsp_m3b nchannel_rpsp_m3b 0 0
fchannel_rpsp_m3b xdut.xframe.xrpsp.n3 xdut.xframe.xrpsp.m3 vchannel_rpsp_m3b 1
rchannel_rpsp_m4a nchannel_rpsp_m4a 0 1e15
vchannel_rpsp_m4a nchannel_rpsp_m4a 0 0
fchannel_rpsp_m4a xdut.xframe.xrpsp.n3 xdut.xframe.xrpsp.m4 vchannel_rpsp_m4a 1
rchannel_rpsp_m4b nchannel_rpsp_m4b 0 1e15
vchannel_rpsp_m4b nchannel_rpsp_m4b 0 0
fchannel_rpsp_m4b xdut.op xdut.xframe.xrpsp.m4 vchannel_rpsp_m4b 1
rchannel_rpsp_m4l nchannel_rpsp_m4l 0 1e15
vchannel_rpsp_m4l nchannel_rpsp_m4l 0 0
fchannel_rpsp_m4l xdut.xframe.xrpsp.kb xdut.xframe.vgrps vchannel_rpsp_m4l 1
rchannel_rpsp_m4m nchannel_rpsp_m4m 0 1e15
vchannel_rpsp_m4m nchannel_rpsp_m4m 0 0
fchannel_rpsp_m4m xdut.xframe.xrpsp.kb xdut.xframe.xrpsp.kc vchannel_rpsp_m4m 1
rchannel_rpsp_m4n nchannel_rpsp_m4n 0 1e15
vchannel_rpsp_m4n nchannel_rpsp_m4n 0 0
fchannel_rpsp_m4n xdut.xframe.xrpsp.kd xdut.xframe.xrpsp.kc vchannel_rpsp_m4n 1
rchannel_rpsp_m4p nchannel_rpsp_m4p 0 1e15
vchannel_rpsp_m4p nchannel_rpsp_m4p 0 0
fchannel_rpsp_m4p xdut.xframe.xrpsp.kd xdut.xframe.xrpsp.gb vchannel_rpsp_m4p 1
rchannel_rpsp_mpre_gb_vg nchannel_rpsp_mpre_gb_vg 0 1e15
vchannel_rpsp_mpre_gb_vg nchannel_rpsp_mpre_gb_vg 0 0
fchannel_rpsp_mpre_gb_vg xdut.xframe.vgrps xdut.xframe.xrpsp.gb vchannel_rpsp_mpre_gb_vg 1
rchannel_rpsp_mpre_kb_vg nchannel_rpsp_mpre_kb_vg 0 1e15
vchannel_rpsp_mpre_kb_vg nchannel_rpsp_mpre_kb_vg 0 0
fchannel_rpsp_mpre_kb_vg xdut.xframe.vgrps xdut.xframe.xrpsp.kb vchannel_rpsp_mpre_kb_vg 1
rchannel_rpsp_mpre_kc_vg nchannel_rpsp_mpre_kc_vg 0 1e15
vchannel_rpsp_mpre_kc_vg nchannel_rpsp_mpre_kc_vg 0 0
fchannel_rpsp_mpre_kc_vg xdut.xframe.vgrps xdut.xframe.xrpsp.kc vchannel_rpsp_mpre_kc_vg 1
rchannel_rpsp_mpre_kd_vg nchannel_rpsp_mpre_kd_vg 0 1e15
vchannel_rpsp_mpre_kd_vg nchannel_rpsp_mpre_kd_vg 0 0
fchannel_rpsp_mpre_kd_vg xdut.xframe.vgrps xdut.xframe.xrpsp.kd vchannel_rpsp_mpre_kd_vg 1
rchannel_rpsp_mpre_gb_node nchannel_rpsp_mpre_gb_node 0 1e15
vchannel_rpsp_mpre_gb_node nchannel_rpsp_mpre_gb_node 0 0
fchannel_rpsp_mpre_gb_node xdut.xframe.vgrps xdut.xframe.xrpsp.gb vchannel_rpsp_mpre_gb_node 1
rchannel_rpsn_m1a nchannel_rpsn_m1a 0 1e15
vchannel_rpsn_m1a nchannel_rpsn_m1a 0 0
fchannel_rpsn_m1a xdut.xframe.xnq xdut.xframe.xrpsn.m1 vchannel_rpsn_m1a 1
rchannel_rpsn_m1b nchannel_rpsn_m1b 0 1e15
vchannel_rpsn_m1b nchannel_rpsn_m1b 0 0
fchannel_rpsn_m1b xdut.xframe.xrpsn.n1 xdut.xframe.xrpsn.m1 vchannel_rpsn_m1b 1
rchannel_rpsn_m2a nchannel_rpsn_m2a 0 1e15
vchannel_rpsn_m2a nchannel_rpsn_m2a 0 0
fchannel_rpsn_m2a xdut.xframe.xrpsn.n1 xdut.xframe.xrpsn.m2 vchannel_rpsn_m2a 1
rchannel_rpsn_m2b nchannel_rpsn_m2b 0 1e15
vchannel_rpsn_m2b nchannel_rpsn_m2b 0 0
fchannel_rpsn_m2b xdut.xframe.xrpsn.n2 xdut.xframe.xrpsn.m2 vchannel_rpsn_m2b 1
rchannel_rpsn_m3a nchannel_rpsn_m3a 0 1e15
vchannel_rpsn_m3a nchannel_rpsn_m3a 0 0
fchannel_rpsn_m3a xdut.xframe.xrpsn.n2 xdut.xframe.xrpsn.m3 vchannel_rpsn_m3a 1
rchannel_rpsn_m3b nchannel_rpsn_m3b 0 1e15
vchannel_rpsn_m3b nchannel_rpsn_m3b 0 0
fchannel_rpsn_m3b xdut.xframe.xrpsn.n3 xdut.xframe.xrpsn.m3 vchannel_rpsn_m3b 1
rchannel_rpsn_m4a nchannel_rpsn_m4a 0 1e15
vchannel_rpsn_m4a nchannel_rpsn_m4a 0 0
fchannel_rpsn_m4a xdut.xframe.xrpsn.n3 xdut.xframe.xrpsn.m4 vchannel_rpsn_m4a 1
rchannel_rpsn_m4b nchannel_rpsn_m4b 0 1e15
vchannel_rpsn_m4b nchannel_rpsn_m4b 0 0
fchannel_rpsn_m4b xdut.on xdut.xframe.xrpsn.m4 vchannel_rpsn_m4b 1
rchannel_rpsn_m4l nchannel_rpsn_m4l 0 1e15
vchannel_rpsn_m4l nchannel_rpsn_m4l 0 0
fchannel_rpsn_m4l xdut.xframe.xrpsn.kb xdut.xframe.vgrps vchannel_rpsn_m4l 1
rchannel_rpsn_m4m nchannel_rpsn_m4m 0 1e15
vchannel_rpsn_m4m nchannel_rpsn_m4m 0 0
fchannel_rpsn_m4m xdut.xframe.xrpsn.kb xdut.xframe.xrpsn.kc vchannel_rpsn_m4m 1
rchannel_rpsn_m4n nchannel_rpsn_m4n 0 1e15
vchannel_rpsn_m4n nchannel_rpsn_m4n 0 0
fchannel_rpsn_m4n xdut.xframe.xrpsn.kd xdut.xframe.xrpsn.kc vchannel_rpsn_m4n 1
rchannel_rpsn_m4p nchannel_rpsn_m4p 0 1e15
vchannel_rpsn_m4p nchannel_rpsn_m4p 0 0
fchannel_rpsn_m4p xdut.xframe.xrpsn.kd xdut.xframe.xrpsn.gb vchannel_rpsn_m4p 1
rchannel_rpsn_mpre_gb_vg nchannel_rpsn_mpre_gb_vg 0 1e15
vchannel_rpsn_mpre_gb_vg nchannel_rpsn_mpre_gb_vg 0 0
fchannel_rpsn_mpre_gb_vg xdut.xframe.vgrps xdut.xframe.xrpsn.gb vchannel_rpsn_mpre_gb_vg 1
rchannel_rpsn_mpre_kb_vg nchannel_rpsn_mpre_kb_vg 0 1e15
vchannel_rpsn_mpre_kb_vg nchannel_rpsn_mpre_kb_vg 0 0
fchannel_rpsn_mpre_kb_vg xdut.xframe.vgrps xdut.xframe.xrpsn.kb vchannel_rpsn_mpre_kb_vg 1
rchannel_rpsn_mpre_kc_vg nchannel_rpsn_mpre_kc_vg 0 1e15
vchannel_rpsn_mpre_kc_vg nchannel_rpsn_mpre_kc_vg 0 0
fchannel_rpsn_mpre_kc_vg xdut.xframe.vgrps xdut.xframe.xrpsn.kc vchannel_rpsn_mpre_kc_vg 1
rchannel_rpsn_mpre_kd_vg nchannel_rpsn_mpre_kd_vg 0 1e15
vchannel_rpsn_mpre_kd_vg nchannel_rpsn_mpre_kd_vg 0 0
fchannel_rpsn_mpre_kd_vg xdut.xframe.vgrps xdut.xframe.xrpsn.kd vchannel_rpsn_mpre_kd_vg 1
rchannel_rpsn_mpre_gb_node nchannel_rpsn_mpre_gb_node 0 1e15
vchannel_rpsn_mpre_gb_node nchannel_rpsn_mpre_gb_node 0 0
fchannel_rpsn_mpre_gb_node xdut.xframe.vgrps xdut.xframe.xrpsn.gb vchannel_rpsn_mpre_gb_node 1

.control
set junction_resistors = ( )
set junction_resistors = ( $junction_resistors rreset_swp_mreset_x_d )
set junction_resistors = ( $junction_resistors rreset_swp_mreset_out_s )
set junction_resistors = ( $junction_resistors rreset_swp_mreset_mid_d )
set junction_resistors = ( $junction_resistors rstring_rpsp_m1a_s )
set junction_resistors = ( $junction_resistors rstring_rpsp_m1b_s )
set junction_resistors = ( $junction_resistors rstring_rpsp_m2a_s )
set junction_resistors = ( $junction_resistors rstring_rpsp_m2b_s )
set junction_resistors = ( $junction_resistors rstring_rpsp_m3a_s )
set junction_resistors = ( $junction_resistors rstring_rpsp_m3b_s )
set junction_resistors = ( $junction_resistors rstring_rpsp_m4a_s )
set junction_resistors = ( $junction_resistors rstring_rpsp_m4b_s )
set junction_resistors = ( $junction_resistors rstring_rpsp_m4l_d )
set junction_resistors = ( $junction_resistors rstring_rpsp_m4m_d )
set junction_resistors = ( $junction_resistors rstring_rpsp_m4n_d )
set junction_resistors = ( $junction_resistors rstring_rpsp_m4p_d )
set junction_resistors = ( $junction_resistors rstring_rpsp_mpre_gb_vg_s )
set junction_resistors = ( $junction_resistors rstring_rpsp_mpre_kb_vg_s )
set junction_resistors = ( $junction_resistors rstring_rpsp_mpre_kc_vg_s )
set junction_resistors = ( $junction_resistors rstring_rpsp_mpre_kd_vg_s )
set junction_resistors = ( $junction_resistors rstring_rpsp_mpre_gb_node_d )
set junction_resistors = ( $junction_resistors rreset_swn_mreset_x_d )
set junction_resistors = ( $junction_resistors rreset_swn_mreset_out_s )
set junction_resistors = ( $junction_resistors rreset_swn_mreset_mid_d )
set junction_resistors = ( $junction_resistors rstring_rpsn_m1a_s )
set junction_resistors = ( $junction_resistors rstring_rpsn_m1b_s )
set junction_resistors = ( $junction_resistors rstring_rpsn_m2a_s )
set junction_resistors = ( $junction_resistors rstring_rpsn_m2b_s )
set junction_resistors = ( $junction_resistors rstring_rpsn_m3a_s )
set junction_resistors = ( $junction_resistors rstring_rpsn_m3b_s )
set junction_resistors = ( $junction_resistors rstring_rpsn_m4a_s )
set junction_resistors = ( $junction_resistors rstring_rpsn_m4b_s )
set junction_resistors = ( $junction_resistors rstring_rpsn_m4l_d )
set junction_resistors = ( $junction_resistors rstring_rpsn_m4m_d )
set junction_resistors = ( $junction_resistors rstring_rpsn_m4n_d )
set junction_resistors = ( $junction_resistors rstring_rpsn_m4p_d )
set junction_resistors = ( $junction_resistors rstring_rpsn_mpre_gb_vg_s )
set junction_resistors = ( $junction_resistors rstring_rpsn_mpre_kb_vg_s )
set junction_resistors = ( $junction_resistors rstring_rpsn_mpre_kc_vg_s )
set junction_resistors = ( $junction_resistors rstring_rpsn_mpre_kd_vg_s )
set junction_resistors = ( $junction_resistors rstring_rpsn_mpre_gb_node_d )
set junction_devices = ( )
set junction_devices = ( $junction_devices m.xdut.xframe.xswp.xmreset_x.msky130_fd_pr__pfet_01v8_lvt )
set junction_devices = ( $junction_devices m.xdut.xframe.xswp.xmreset_out.msky130_fd_pr__nfet_01v8 )
set junction_devices = ( $junction_devices m.xdut.xframe.xswp.xmreset_mid.msky130_fd_pr__nfet_01v8 )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsp.xm1a.msky130_fd_pr__pfet_01v8_lvt )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsp.xm1b.msky130_fd_pr__pfet_01v8_lvt )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsp.xm2a.msky130_fd_pr__pfet_01v8_lvt )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsp.xm2b.msky130_fd_pr__pfet_01v8_lvt )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsp.xm3a.msky130_fd_pr__pfet_01v8_lvt )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsp.xm3b.msky130_fd_pr__pfet_01v8_lvt )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsp.xm4a.msky130_fd_pr__pfet_01v8_lvt )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsp.xm4b.msky130_fd_pr__pfet_01v8_lvt )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsp.xm4l.msky130_fd_pr__pfet_01v8_lvt )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsp.xm4m.msky130_fd_pr__pfet_01v8_lvt )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsp.xm4n.msky130_fd_pr__pfet_01v8_lvt )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsp.xm4p.msky130_fd_pr__pfet_01v8_lvt )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsp.xmpre_gb_vg.msky130_fd_pr__nfet_01v8 )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsp.xmpre_kb_vg.msky130_fd_pr__nfet_01v8 )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsp.xmpre_kc_vg.msky130_fd_pr__nfet_01v8 )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsp.xmpre_kd_vg.msky130_fd_pr__nfet_01v8 )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsp.xmpre_gb_node.msky130_fd_pr__nfet_01v8 )
set junction_devices = ( $junction_devices m.xdut.xframe.xswn.xmreset_x.msky130_fd_pr__pfet_01v8_lvt )
set junction_devices = ( $junction_devices m.xdut.xframe.xswn.xmreset_out.msky130_fd_pr__nfet_01v8 )
set junction_devices = ( $junction_devices m.xdut.xframe.xswn.xmreset_mid.msky130_fd_pr__nfet_01v8 )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsn.xm1a.msky130_fd_pr__pfet_01v8_lvt )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsn.xm1b.msky130_fd_pr__pfet_01v8_lvt )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsn.xm2a.msky130_fd_pr__pfet_01v8_lvt )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsn.xm2b.msky130_fd_pr__pfet_01v8_lvt )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsn.xm3a.msky130_fd_pr__pfet_01v8_lvt )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsn.xm3b.msky130_fd_pr__pfet_01v8_lvt )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsn.xm4a.msky130_fd_pr__pfet_01v8_lvt )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsn.xm4b.msky130_fd_pr__pfet_01v8_lvt )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsn.xm4l.msky130_fd_pr__pfet_01v8_lvt )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsn.xm4m.msky130_fd_pr__pfet_01v8_lvt )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsn.xm4n.msky130_fd_pr__pfet_01v8_lvt )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsn.xm4p.msky130_fd_pr__pfet_01v8_lvt )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsn.xmpre_gb_vg.msky130_fd_pr__nfet_01v8 )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsn.xmpre_kb_vg.msky130_fd_pr__nfet_01v8 )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsn.xmpre_kc_vg.msky130_fd_pr__nfet_01v8 )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsn.xmpre_kd_vg.msky130_fd_pr__nfet_01v8 )
set junction_devices = ( $junction_devices m.xdut.xframe.xrpsn.xmpre_gb_node.msky130_fd_pr__nfet_01v8 )
set junction_sides = ( )
set junction_sides = ( $junction_sides d )
set junction_sides = ( $junction_sides s )
set junction_sides = ( $junction_sides d )
set junction_sides = ( $junction_sides s )
set junction_sides = ( $junction_sides s )
set junction_sides = ( $junction_sides s )
set junction_sides = ( $junction_sides s )
set junction_sides = ( $junction_sides s )
set junction_sides = ( $junction_sides s )
set junction_sides = ( $junction_sides s )
set junction_sides = ( $junction_sides s )
set junction_sides = ( $junction_sides d )
set junction_sides = ( $junction_sides d )
set junction_sides = ( $junction_sides d )
set junction_sides = ( $junction_sides d )
set junction_sides = ( $junction_sides s )
set junction_sides = ( $junction_sides s )
set junction_sides = ( $junction_sides s )
set junction_sides = ( $junction_sides s )
set junction_sides = ( $junction_sides d )
set junction_sides = ( $junction_sides d )
set junction_sides = ( $junction_sides s )
set junction_sides = ( $junction_sides d )
set junction_sides = ( $junction_sides s )
set junction_sides = ( $junction_sides s )
set junction_sides = ( $junction_sides s )
set junction_sides = ( $junction_sides s )
set junction_sides = ( $junction_sides s )
set junction_sides = ( $junction_sides s )
set junction_sides = ( $junction_sides s )
set junction_sides = ( $junction_sides s )
set junction_sides = ( $junction_sides d )
set junction_sides = ( $junction_sides d )
set junction_sides = ( $junction_sides d )
set junction_sides = ( $junction_sides d )
set junction_sides = ( $junction_sides s )
set junction_sides = ( $junction_sides s )
set junction_sides = ( $junction_sides s )
set junction_sides = ( $junction_sides s )
set junction_sides = ( $junction_sides d )
set junction_drains = ( )
set junction_drains = ( $junction_drains 1 )
set junction_drains = ( $junction_drains 0 )
set junction_drains = ( $junction_drains 1 )
set junction_drains = ( $junction_drains 0 )
set junction_drains = ( $junction_drains 0 )
set junction_drains = ( $junction_drains 0 )
set junction_drains = ( $junction_drains 0 )
set junction_drains = ( $junction_drains 0 )
set junction_drains = ( $junction_drains 0 )
set junction_drains = ( $junction_drains 0 )
set junction_drains = ( $junction_drains 0 )
set junction_drains = ( $junction_drains 1 )
set junction_drains = ( $junction_drains 1 )
set junction_drains = ( $junction_drains 1 )
set junction_drains = ( $junction_drains 1 )
set junction_drains = ( $junction_drains 0 )
set junction_drains = ( $junction_drains 0 )
set junction_drains = ( $junction_drains 0 )
set junction_drains = ( $junction_drains 0 )
set junction_drains = ( $junction_drains 1 )
set junction_drains = ( $junction_drains 1 )
set junction_drains = ( $junction_drains 0 )
set junction_drains = ( $junction_drains 1 )
set junction_drains = ( $junction_drains 0 )
set junction_drains = ( $junction_drains 0 )
set junction_drains = ( $junction_drains 0 )
set junction_drains = ( $junction_drains 0 )
set junction_drains = ( $junction_drains 0 )
set junction_drains = ( $junction_drains 0 )
set junction_drains = ( $junction_drains 0 )
set junction_drains = ( $junction_drains 0 )
set junction_drains = ( $junction_drains 1 )
set junction_drains = ( $junction_drains 1 )
set junction_drains = ( $junction_drains 1 )
set junction_drains = ( $junction_drains 1 )
set junction_drains = ( $junction_drains 0 )
set junction_drains = ( $junction_drains 0 )
set junction_drains = ( $junction_drains 0 )
set junction_drains = ( $junction_drains 0 )
set junction_drains = ( $junction_drains 1 )
set channel_resistors = ( )
set channel_resistors = ( $channel_resistors rchannel_rpsp_m1a )
set channel_resistors = ( $channel_resistors rchannel_rpsp_m1b )
set channel_resistors = ( $channel_resistors rchannel_rpsp_m2a )
set channel_resistors = ( $channel_resistors rchannel_rpsp_m2b )
set channel_resistors = ( $channel_resistors rchannel_rpsp_m3a )
set channel_resistors = ( $channel_resistors rchannel_rpsp_m3b )
set channel_resistors = ( $channel_resistors rchannel_rpsp_m4a )
set channel_resistors = ( $channel_resistors rchannel_rpsp_m4b )
set channel_resistors = ( $channel_resistors rchannel_rpsp_m4l )
set channel_resistors = ( $channel_resistors rchannel_rpsp_m4m )
set channel_resistors = ( $channel_resistors rchannel_rpsp_m4n )
set channel_resistors = ( $channel_resistors rchannel_rpsp_m4p )
set channel_resistors = ( $channel_resistors rchannel_rpsp_mpre_gb_vg )
set channel_resistors = ( $channel_resistors rchannel_rpsp_mpre_kb_vg )
set channel_resistors = ( $channel_resistors rchannel_rpsp_mpre_kc_vg )
set channel_resistors = ( $channel_resistors rchannel_rpsp_mpre_kd_vg )
set channel_resistors = ( $channel_resistors rchannel_rpsp_mpre_gb_node )
set channel_resistors = ( $channel_resistors rchannel_rpsn_m1a )
set channel_resistors = ( $channel_resistors rchannel_rpsn_m1b )
set channel_resistors = ( $channel_resistors rchannel_rpsn_m2a )
set channel_resistors = ( $channel_resistors rchannel_rpsn_m2b )
set channel_resistors = ( $channel_resistors rchannel_rpsn_m3a )
set channel_resistors = ( $channel_resistors rchannel_rpsn_m3b )
set channel_resistors = ( $channel_resistors rchannel_rpsn_m4a )
set channel_resistors = ( $channel_resistors rchannel_rpsn_m4b )
set channel_resistors = ( $channel_resistors rchannel_rpsn_m4l )
set channel_resistors = ( $channel_resistors rchannel_rpsn_m4m )
set channel_resistors = ( $channel_resistors rchannel_rpsn_m4n )
set channel_resistors = ( $channel_resistors rchannel_rpsn_m4p )
set channel_resistors = ( $channel_resistors rchannel_rpsn_mpre_gb_vg )
set channel_resistors = ( $channel_resistors rchannel_rpsn_mpre_kb_vg )
set channel_resistors = ( $channel_resistors rchannel_rpsn_mpre_kc_vg )
set channel_resistors = ( $channel_resistors rchannel_rpsn_mpre_kd_vg )
set channel_resistors = ( $channel_resistors rchannel_rpsn_mpre_gb_node )
set channel_devices = ( )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsp.xm1a.msky130_fd_pr__pfet_01v8_lvt )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsp.xm1b.msky130_fd_pr__pfet_01v8_lvt )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsp.xm2a.msky130_fd_pr__pfet_01v8_lvt )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsp.xm2b.msky130_fd_pr__pfet_01v8_lvt )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsp.xm3a.msky130_fd_pr__pfet_01v8_lvt )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsp.xm3b.msky130_fd_pr__pfet_01v8_lvt )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsp.xm4a.msky130_fd_pr__pfet_01v8_lvt )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsp.xm4b.msky130_fd_pr__pfet_01v8_lvt )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsp.xm4l.msky130_fd_pr__pfet_01v8_lvt )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsp.xm4m.msky130_fd_pr__pfet_01v8_lvt )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsp.xm4n.msky130_fd_pr__pfet_01v8_lvt )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsp.xm4p.msky130_fd_pr__pfet_01v8_lvt )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsp.xmpre_gb_vg.msky130_fd_pr__nfet_01v8 )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsp.xmpre_kb_vg.msky130_fd_pr__nfet_01v8 )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsp.xmpre_kc_vg.msky130_fd_pr__nfet_01v8 )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsp.xmpre_kd_vg.msky130_fd_pr__nfet_01v8 )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsp.xmpre_gb_node.msky130_fd_pr__nfet_01v8 )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsn.xm1a.msky130_fd_pr__pfet_01v8_lvt )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsn.xm1b.msky130_fd_pr__pfet_01v8_lvt )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsn.xm2a.msky130_fd_pr__pfet_01v8_lvt )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsn.xm2b.msky130_fd_pr__pfet_01v8_lvt )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsn.xm3a.msky130_fd_pr__pfet_01v8_lvt )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsn.xm3b.msky130_fd_pr__pfet_01v8_lvt )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsn.xm4a.msky130_fd_pr__pfet_01v8_lvt )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsn.xm4b.msky130_fd_pr__pfet_01v8_lvt )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsn.xm4l.msky130_fd_pr__pfet_01v8_lvt )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsn.xm4m.msky130_fd_pr__pfet_01v8_lvt )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsn.xm4n.msky130_fd_pr__pfet_01v8_lvt )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsn.xm4p.msky130_fd_pr__pfet_01v8_lvt )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsn.xmpre_gb_vg.msky130_fd_pr__nfet_01v8 )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsn.xmpre_kb_vg.msky130_fd_pr__nfet_01v8 )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsn.xmpre_kc_vg.msky130_fd_pr__nfet_01v8 )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsn.xmpre_kd_vg.msky130_fd_pr__nfet_01v8 )
set channel_devices = ( $channel_devices m.xdut.xframe.xrpsn.xmpre_gb_node.msky130_fd_pr__nfet_01v8 )

op
let noise_temperature = v(noise_temperature)
let noise_kt = boltz*(noise_temperature + 273.15)
let noise_vt = noise_kt/echarge
let noise_gmin = 1e-12
if $?gmin
  let noise_gmin = $gmin
end
let noise_bad = 0
foreach res $junction_resistors
  set dev = $junction_devices[1]
  shift junction_devices
  set side = $junction_sides[1]
  shift junction_sides
  let drain = $junction_drains[1]
  shift junction_drains
  let vj = @{$dev}[vbs] - drain*@{$dev}[vds]
  let ij = @{$dev}[ib{$side}] - noise_gmin*vj
  let gj = @{$dev}[gb{$side}] - noise_gmin
  let sj = 4*noise_kt*gj
  if abs(vj) > 2e-3*noise_vt
    let sj = 2*echarge*ij/tanh(vj/(2*noise_vt))
  end
  if sj > 0
    alter $res = 4*noise_kt/sj
  else
    let noise_bad = noise_bad + 1
  end
  echo "junction $res $&vj $&ij $&sj"
end
foreach res $channel_resistors
  set dev = $channel_devices[1]
  shift channel_devices
  let sj = 4*noise_kt*@{$dev}[gds]
  if sj > 0
    alter $res = 4*noise_kt/sj
  else
    let noise_bad = noise_bad + 1
  end
  echo "channel $res $&sj"
end
echo "noise_sources_bad = $&noise_bad"
.endc
