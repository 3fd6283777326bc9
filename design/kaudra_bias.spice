.subckt kaudra_bias vdda vbn vbp vbc vbpc vctref vrref vss
+ rgm=80 rsr=330 rnc=700 rpc=540 rr1=320 rr2=500

* constant-gm core
* nfets at four times the pair's length and its W/L, so their threshold
* mismatch moves the current by about 13% sigma instead of 68%
XMP1 pg pg vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 ng pg vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=2 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMN2a pg ng nr nr sky130_fd_pr__nfet_01v8 w=1.68 l=2 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMN2b pg ng nr nr sky130_fd_pr__nfet_01v8 w=1.68 l=2 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMN2c pg ng nr nr sky130_fd_pr__nfet_01v8 w=1.68 l=2 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMN2d pg ng nr nr sky130_fd_pr__nfet_01v8 w=1.68 l=2 ad=0.49 as=0.49 pd=3.94 ps=3.94
XR nr vss vss sky130_fd_pr__res_high_po_0p35 l={rgm}

* start-up
* The pull-up's gate is on ng, so it weakens once the core runs, and the sink
* at about six times the core current outruns it at least fourfold.
XMS1 su ng vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 su ng vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=1 ad=1.95 as=1.95 pd=14.02 ps=14.02
XMS3 pg su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail gate
* fifteen tail fingers in series: a fifteenth of one finger's current, same narrow-width shift
XMP3 vbn pg vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNT0 vbn vbn mnt1 vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNT1 mnt1 vbn mnt2 vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNT2 mnt2 vbn mnt3 vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNT3 mnt3 vbn mnt4 vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNT4 mnt4 vbn mnt5 vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNT5 mnt5 vbn mnt6 vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNT6 mnt6 vbn mnt7 vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNT7 mnt7 vbn mnt8 vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNT8 mnt8 vbn mnt9 vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNT9 mnt9 vbn mnt10 vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNT10 mnt10 vbn mnt11 vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNT11 mnt11 vbn mnt12 vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNT12 mnt12 vbn mnt13 vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNT13 mnt13 vbn mnt14 vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNT14 mnt14 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* load gate, fifteen load fingers in series
XMN3 vbp ng vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=2 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPL0 vbp vbp mpl1 vdda sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPL1 mpl1 vbp mpl2 vdda sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPL2 mpl2 vbp mpl3 vdda sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPL3 mpl3 vbp mpl4 vdda sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPL4 mpl4 vbp mpl5 vdda sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPL5 mpl5 vbp mpl6 vdda sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPL6 mpl6 vbp mpl7 vdda sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPL7 mpl7 vbp mpl8 vdda sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPL8 mpl8 vbp mpl9 vdda sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPL9 mpl9 vbp mpl10 vdda sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPL10 mpl10 vbp mpl11 vdda sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPL11 mpl11 vbp mpl12 vdda sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPL12 mpl12 vbp mpl13 vdda sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPL13 mpl13 vbp mpl14 vdda sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPL14 mpl14 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* top-plate level: pair replica above the tails' headroom
XMP4 vctref pg vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR vctref vctref vsr vsr sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRS vsr vss vss sky130_fd_pr__res_high_po_0p35 l={rsr}

* cascode gates
XMP5 vbc pg vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC vbc vbc nc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRC nc vss vss sky130_fd_pr__res_high_po_0p35 l={rnc}
XMN4 vbpc ng vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=2 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPC vbpc vbpc npc vdda sky130_fd_pr__pfet_01v8 w=0.53 l=0.3 ad=0.15 as=0.15 pd=1.6 ps=1.6
XRP vdda npc vss sky130_fd_pr__res_high_po_0p35 l={rpc}

* output level
XRR1 vdda vrref vss sky130_fd_pr__res_high_po_0p35 l={rr1}
XRR2 vrref vss vss sky130_fd_pr__res_high_po_0p35 l={rr2}

* decoupling
XCN vss vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCP vss vbp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCC vss vbc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCPC vss vbpc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends kaudra_bias
