.subckt kaudra_ratiming amp rst rst_n ampd ampb ampc rstb vdda vss
* current paths open ~0.3 ns after amp, once the reset switches are off
XD1p a1 amp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD1n a1 amp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2p a2 a1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD2n a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ampd falls ~2.5 ns after amp (tt), after stage 2 has sampled the outputs
XL1p l1 amp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL1n l1 amp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL2p l2 l1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL2n l2 l1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL3p l3 l2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL3n l3 l2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL4p l4 l3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL4n l4 l3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL5p l5 l4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL5n l5 l4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL6p sl l5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL6n sl l5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* nor(a2, sl)
XLNa a3 a2 ln2 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XLNb ln2 sl vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XLNc a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLNd a3 sl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD4p ampd a3 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD4n ampd a3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD5p ampb ampd vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD5n ampb ampd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ampc falls ~1.5 ns after ampd (tt)
XS1p s1 ampd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1n s1 ampd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2p s2 s1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2n s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3p s3 s2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3n s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4p s4 s3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4n s4 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* drives the compensation units
XN1a no1 ampd no2 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XN1b no2 s4 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XN1c no1 ampd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN1d no1 s4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2p ampc no1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2n ampc no1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* rstb = nor(rst, not rst_n)
* The reservoir also recharges while rst_n is low, so its first recharge cannot kick vbp.
XD7p rstnb rst_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD7n rstnb rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD8p r6 rstnb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XD6p rstb rst r6 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XD6n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD8n rstb rstnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends kaudra_ratiming
