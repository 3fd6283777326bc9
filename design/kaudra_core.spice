* kaudra_core: the analog top of KAUDRA. It wires the leaf cells and has no
* devices of its own. The logic (kaudra_ctrl) drives the controls at VDDD
* levels; VDDA = VDDD in every corner, so no level shifter is needed.
*
* Polarity: a CDAC bit d = 1 puts its P-side bottom plates on VREFP. After the
* trials (XP - XN) = T(D1) - Vin, so comparator 1 reads XN on its + input and
* answers 1 when the input lies above the trial level; likewise comparator 2
* against stage 2's top plates. After the half-LSB shift (XP - XN) = 75 mV - r;
* the residue amplifier inverts, so (OP - ON) = 8 r - 600 mV, which stage 2
* codes as D2 = r / 9.375 mV + 8: D = 16 D1 + D2 - 8.
*
* Boosters: one kaudra_bootstrap a boosted signal, clocked by the cell that
* owns the switches: stage-1 inputs by cdac4's sampd (samp1 delayed in the
* cell, so the bottom plates open after the top plates), stage-1 top plates by
* tp1, stage-2 bus by cdac5's sampd, stage-2 top plates by tp2, RA reset by
* ra_rst. The boosters of the switches that pass the fixed levels VCM and VR
* take their `in` from vbl (kaudra_vcm), so their charge does not load VCM or
* VR.
.subckt kaudra_core vinp vinn vrefp vrefn
+ sample1 tp1 d13 d12 d11 d10 shift ra_rst ra_amp samp2 tp2 d24 d23 d22 d21 d20
+ clk_c1 clk_c2 cmp1 rdy1 cmp2 rdy2 vcm vr vdda vss
* references and levels
Xvcm vrefp vrefn vdda vcm vr vbl vss kaudra_vcm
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
Xrat ra_amp ra_rst ampd ampb ampc rstb vdda vss kaudra_ratiming
Xra xp xn op on vr ra_rst rstb ampd ampb ampc bstra vbn vbp vbc vbpc vdda vss kaudra_resamp
* stage 2
Xbs2p op bst2p sampd2 vdda vss kaudra_bootstrap
Xbs2n on bst2n sampd2 vdda vss kaudra_bootstrap
Xbsr2 vbl bstr2 tp2 vdda vss kaudra_bootstrap
Xdac2 x2p x2n op on bst2p bst2n vrefp vrefn vr bstr2 samp2 tp2 d24 d23 d22 d21 d20
+ sampd2 vdda vss kaudra_cdac5
Xcmp2 x2n x2p clk_c2 cmp2 cmp2b rdy2 vdda vss kaudra_comparator
.ends kaudra_core
