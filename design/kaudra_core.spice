.subckt kaudra_core vinp vinn vrefp vrefn
+ sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2 d24 d23 d22 d21 d20
+ clk_c1 clk_c2 cmp1 rdy1 cmp2 rdy2 rst_n vcm vr vdda vss
* Polarity: a CDAC bit of 1 puts its P-side bottom plates on VREFP, so the
* comparators read the N top plate on their + input. The amplifier inverts,
* and stage 2 codes D2 = r / 9.375 mV + 8 for a residue r.

* levels and their buffers
* the boosters of the switches that pass VCM and VR lift from vbl, so their
* charge stays off the buffered levels
Xvcm vdda vbl vss kaudra_vcm
Xref vrref vctref rst_n vr vcm vdda vss kaudra_refbuf

* stage 1
Xbs1p vinp bst1p sampd1 vdda vss kaudra_bootstrap
Xbs1n vinn bst1n sampd1 vdda vss kaudra_bootstrap
Xbscm vbl bstcm tp1 vdda vss kaudra_bootstrap
Xdac1 xp xn vinp vinn bst1p bst1n vrefp vrefn vcm bstcm sample1 tp1 d13 d12 d11 d10 shift
+ sampd1 vdda vss kaudra_cdac4
Xcmp1 xn xp clk_c1 cmp1 cmp1b rdy1 vdda vss kaudra_comparator

* residue amplifier and its bias
Xbias vdda vbn vbp vbc vbpc vctref vrref vss kaudra_bias
Xbsra vbl bstra ra_rst vdda vss kaudra_bootstrap
Xrat ra_amp ra_rst rst_n ampd ampb ampc rstb vdda vss kaudra_ratiming
Xra xp xn op on vr ra_rst rstb ampd ampb ampc bstra vbn vbp vbc vbpc vdda vss kaudra_resamp

* stage 2
Xbs2p op bst2p sampd2 vdda vss kaudra_bootstrap
Xbs2n on bst2n sampd2 vdda vss kaudra_bootstrap
Xbsr2 vbl bstr2 tp2 vdda vss kaudra_bootstrap
Xdac2 x2p x2n op on bst2p bst2n vrefp vrefn vr bstr2 samp2 tp2 d24 d23 d22 d21 d20
+ sampd2 vdda vss kaudra_cdac5
Xcmp2 x2n x2p clk_c2 cmp2 cmp2b rdy2 vdda vss kaudra_comparator
.ends kaudra_core
