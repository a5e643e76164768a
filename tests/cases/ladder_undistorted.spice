* written by nunquant.ladder.undistorted(0.0005): 16 equal segments of 50.00 ohm, each 3 rppd in parallel, no pre-distortion
.subckt ladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss
XR1 vrefn tap1 vss rppd w=4e-6 l=2.045e-6 m=3 b=0
XR2 tap1 tap2 vss rppd w=4e-6 l=2.045e-6 m=3 b=0
XR3 tap2 tap3 vss rppd w=4e-6 l=2.045e-6 m=3 b=0
XR4 tap3 tap4 vss rppd w=4e-6 l=2.045e-6 m=3 b=0
XR5 tap4 tap5 vss rppd w=4e-6 l=2.045e-6 m=3 b=0
XR6 tap5 tap6 vss rppd w=4e-6 l=2.045e-6 m=3 b=0
XR7 tap6 tap7 vss rppd w=4e-6 l=2.045e-6 m=3 b=0
XR8 tap7 tap8 vss rppd w=4e-6 l=2.045e-6 m=3 b=0
XR9 tap8 tap9 vss rppd w=4e-6 l=2.045e-6 m=3 b=0
XR10 tap9 tap10 vss rppd w=4e-6 l=2.045e-6 m=3 b=0
XR11 tap10 tap11 vss rppd w=4e-6 l=2.045e-6 m=3 b=0
XR12 tap11 tap12 vss rppd w=4e-6 l=2.045e-6 m=3 b=0
XR13 tap12 tap13 vss rppd w=4e-6 l=2.045e-6 m=3 b=0
XR14 tap13 tap14 vss rppd w=4e-6 l=2.045e-6 m=3 b=0
XR15 tap14 tap15 vss rppd w=4e-6 l=2.045e-6 m=3 b=0
XR16 tap15 vrefp vss rppd w=4e-6 l=2.045e-6 m=3 b=0
.ends
