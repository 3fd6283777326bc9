.subckt kaudra_resamp inp inn outp outn vr rst rstb ampd ampb ampc bst vbn vbp vbc vbpc vdda vss

* input pair, one finger an instance
* each side's body is its own source, in its own isolated p-well
XM1p0 dp inp sp sp sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1p1 dp inp sp sp sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1p2 dp inp sp sp sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1p3 dp inp sp sp sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1n0 dn inn sn sn sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1n1 dn inn sn sn sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1n2 dn inn sn sn sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1n3 dn inn sn sn sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* degeneration, 172 stage-2 unit cells, centred on the extracted block
* half the units each way round, so the plates' parasitics balance
XCS0 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS1 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS2 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS3 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS4 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS5 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS6 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS7 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS8 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS9 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS10 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS11 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS12 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS13 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS14 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS15 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS16 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS17 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS18 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS19 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS20 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS21 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS22 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS23 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS24 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS25 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS26 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS27 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS28 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS29 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS30 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS31 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS32 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS33 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS34 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS35 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS36 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS37 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS38 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS39 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS40 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS41 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS42 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS43 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS44 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS45 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS46 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS47 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS48 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS49 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS50 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS51 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS52 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS53 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS54 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS55 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS56 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS57 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS58 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS59 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS60 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS61 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS62 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS63 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS64 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS65 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS66 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS67 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS68 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS69 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS70 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS71 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS72 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS73 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS74 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS75 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS76 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS77 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS78 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS79 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS80 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS81 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS82 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS83 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS84 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS85 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS86 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS87 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS88 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS89 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS90 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS91 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS92 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS93 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS94 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS95 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS96 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS97 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS98 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS99 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS100 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS101 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS102 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS103 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS104 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS105 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS106 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS107 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS108 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS109 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS110 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS111 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS112 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS113 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS114 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS115 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS116 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS117 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS118 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS119 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS120 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS121 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS122 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS123 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS124 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS125 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS126 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS127 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS128 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS129 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS130 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS131 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS132 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS133 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS134 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS135 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS136 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS137 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS138 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS139 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS140 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS141 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS142 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS143 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS144 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS145 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS146 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS147 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS148 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS149 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS150 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS151 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS152 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS153 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS154 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS155 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS156 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS157 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS158 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS159 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS160 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS161 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS162 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS163 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS164 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS165 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS166 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS167 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS168 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS169 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS170 sp sn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCS171 sn sp sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* common-mode charge compensation
XCKp0 cp ampc sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCKp1 cp ampc sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCKp2 cp ampc sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCKp3 cp ampc sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCKn0 cn ampc sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCKn1 cn ampc sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCKn2 cn ampc sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCKn3 cn ampc sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* drain switches and cascodes
XMDp cp ampd dp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMDn cn ampd dn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCp outp vbc cp vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMCn outn vbc cn vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMPCp outp vbpc qp rtop sky130_fd_pr__pfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPCn outn vbpc qn rtop sky130_fd_pr__pfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58

* tails
XMTp0 sp vbn rbot vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTp1 sp vbn rbot vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTp2 sp vbn rbot vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTp3 sp vbn rbot vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTp4 sp vbn rbot vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTp5 sp vbn rbot vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTp6 sp vbn rbot vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTp7 sp vbn rbot vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTn0 sn vbn rbot vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTn1 sn vbn rbot vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTn2 sn vbn rbot vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTn3 sn vbn rbot vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTn4 sn vbn rbot vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTn5 sn vbn rbot vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTn6 sn vbn rbot vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTn7 sn vbn rbot vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* loads and their switches
XMLp0 ldp vbp rtop rtop sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLp1 ldp vbp rtop rtop sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLp2 ldp vbp rtop rtop sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLp3 ldp vbp rtop rtop sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLp4 ldp vbp rtop rtop sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLp5 ldp vbp rtop rtop sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLp6 ldp vbp rtop rtop sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLp7 ldp vbp rtop rtop sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLp8 ldp vbp rtop rtop sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLn0 ldn vbp rtop rtop sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLn1 ldn vbp rtop rtop sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLn2 ldn vbp rtop rtop sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLn3 ldn vbp rtop rtop sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLn4 ldn vbp rtop rtop sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLn5 ldn vbp rtop rtop sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLn6 ldn vbp rtop rtop sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLn7 ldn vbp rtop rtop sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLn8 ldn vbp rtop rtop sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSLp qp ampb ldp rtop sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMSLn qn ampb ldn rtop sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* reservoir and its recharge
XCR rtop rbot rtop rtop sky130_fd_pr__pfet_01v8 w=10 l=10 m=45 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRT rtop rstb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRB rbot rst vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset
XMRDp outp bst vr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRDn outn bst vr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRSp sp rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRSn sn rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kaudra_resamp
