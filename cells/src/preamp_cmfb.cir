* ------------------------------------------------------------------------------
* preamp_cmfb.cir  --  continuous-time CMFB of the preamplifier
* ------------------------------------------------------------------------------
.subckt preamp_cmfb vdda vss mid vocm vcmfb vbp
*.in  mid vocm vbp
*.out vcmfb

* tail
MT   tc    vbp   vdda vdda sg13_lv_pmos w=20u l=2u ng=4 $ one bias unit, 100 nA

* pair, well on the common source
MA   sa    mid   tc   tc   sg13_lv_pmos w=5u  l=1u ng=1 $ weak inversion, low gm keeps the CM loop slow
MB   vcmfb vocm  tc   tc   sg13_lv_pmos w=5u  l=1u ng=1 $ matches MA

* steering diode and its twin
MD   vcmfb vcmfb vss  vss  sg13_lv_nmos w=0.5u l=10u ng=1 $ one finger of each steered sink, 50 nA
MDA  sa    sa    vss  vss  sg13_lv_nmos w=0.5u l=10u ng=1 $ matches MD, equal drain voltages on the pair
.ends
