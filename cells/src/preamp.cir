* ------------------------------------------------------------------------------
* preamp.cir  --  telescopic weak-inversion preamplifier, resistive load
* ------------------------------------------------------------------------------
.subckt preamp vdda vss inp inn outp outn mid vbp vbpc vbnc vbn vcmfb
*.in  inp inn vbp vbpc vbnc vbn vcmfb
*.out outp outn mid

* tail
MT   cs   vbp   vdda vdda sg13_lv_pmos w=240u l=2u ng=48 $ 12 bias units, 1.2 uA

* input pair
MI1  da   inp   cs   cs   sg13_lv_pmos w=240u l=2u ng=48 $ 12 units at half density, area for flicker
MI2  db   inn   cs   cs   sg13_lv_pmos w=240u l=2u ng=48 $ matches MI1

* pmos cascodes
MC1  outn vbpc  da   da   sg13_lv_pmos w=80u  l=1u   ng=16 $ VSG near the input pair, own well
MC2  outp vbpc  db   db   sg13_lv_pmos w=80u  l=1u   ng=16 $ matches MC1

* nmos cascodes
MC3  outn vbnc  xa   vss  sg13_lv_nmos w=10u  l=1u   ng=2 $ weak inversion at 600 nA
MC4  outp vbnc  xb   vss  sg13_lv_nmos w=10u  l=1u   ng=2 $ matches MC3

* fixed sinks
MS1  xa   vbn   vss  vss  sg13_lv_nmos w=5u   l=40u  ng=5 $ 5 units, 500 nA, long for low gm and flicker
MS2  xb   vbn   vss  vss  sg13_lv_nmos w=5u   l=40u  ng=5 $ matches MS1

* sinks steered by the cmfb
MS3  xa   vcmfb vss  vss  sg13_lv_nmos w=1u   l=10u  ng=2 $ 100 nA, a sixth of the branch, small gate for a fast CM loop
MS4  xb   vcmfb vss  vss  sg13_lv_nmos w=1u   l=10u  ng=2 $ matches MS3

* load
RL1  outp mid   rhigh w=0.5u l=216u b=7 body=vss $ 8 RB segments, gain 8 M ln K
RL2  outn mid   rhigh w=0.5u l=216u b=7 body=vss $ matches RL1

* band limit
CB1  outp mid   cap_cmim w=17u l=17u $ midpoint follows the outputs, half of the pole capacitance
CB2  outn mid   cap_cmim w=17u l=17u $ matches CB1
CG1  outp vss   cap_cmim w=17u l=17u $ other half, slows the CM loop
CG2  outn vss   cap_cmim w=17u l=17u $ matches CG1
.ends
