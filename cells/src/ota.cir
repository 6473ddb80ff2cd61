* ------------------------------------------------------------------------------
* ota.cir  --  folded-cascode fully differential OTA with its CMFB
* ------------------------------------------------------------------------------
.subckt ota vdda vss inp inn outp outn vocm ib
*.in  inp inn vocm ib
*.out outp outn

* bias
MNREF ib ib vss vss sg13_lv_nmos w=2u l=4u ng=1 $ sinks the 100 nA reference; L of 4u halves the power-down leakage of its mirrors
MNBP vbp ib vss vss sg13_lv_nmos w=0.5u l=4u ng=1 $ quarter of the reference, 25 nA
MPBP vbp vbp vdda vdda sg13_lv_pmos w=1u l=2u ng=1 $ tail mirror diode at 25 nA
MPBN vcn vbp vdda vdda sg13_lv_pmos w=1u l=2u ng=1 $ 25 nA into the cascode bias diode
MNBN vcn vcn vss vss sg13_lv_nmos w=0.2u l=20u ng=1 $ long diode lifts vcn about 0.15 V above a VGS
MNBC vcp ib vss vss sg13_lv_nmos w=0.5u l=4u ng=1 $ 25 nA out of the PMOS cascode bias diode
MPBC vcp vcp vdda vdda sg13_lv_pmos w=0.5u l=10u ng=1 $ long diode sets vcp about 0.15 V below a VSG

* input pair
MPTAIL tail vbp vdda vdda sg13_lv_pmos w=4u l=2u ng=1 $ 100 nA tail, four times the mirror diode
MPINP foldn inp tail tail sg13_lv_pmos w=8u l=1u ng=2 $ deep weak inversion, well on the common source for headroom
MPINN foldp inn tail tail sg13_lv_pmos w=8u l=1u ng=2 $ matches MPINP

* output branches
MPSP srcp cmp vdda vdda sg13_lv_pmos w=2u l=2u ng=1 $ 50 nA, four times the CMFB diode
MPSN srcn cmp vdda vdda sg13_lv_pmos w=2u l=2u ng=1 $ matches MPSP
MPCP outp vcp srcp vdda sg13_lv_pmos w=2u l=2u ng=1 $ PMOS cascode for output resistance
MPCN outn vcp srcn vdda sg13_lv_pmos w=2u l=2u ng=1 $ matches MPCP
MNCP outp vcn foldp vss sg13_lv_nmos w=2u l=2u ng=1 $ NMOS cascode, sets the folding pole
MNCN outn vcn foldn vss sg13_lv_nmos w=2u l=2u ng=1 $ matches MNCP
MNFP foldp ib vss vss sg13_lv_nmos w=2u l=4u ng=1 $ 100 nA, same size as the reference diode
MNFN foldn ib vss vss sg13_lv_nmos w=2u l=4u ng=1 $ matches MNFP

* common-mode feedback
MNTP cmtp ib vss vss sg13_lv_nmos w=0.25u l=4u ng=1 $ 12.5 nA tail of the outp sense pair
MNTN cmtn ib vss vss sg13_lv_nmos w=0.25u l=4u ng=1 $ 12.5 nA tail of the outn sense pair
MNSP vdda outp cmtp vss sg13_lv_nmos w=1u l=1u ng=1 $ senses outp, small gate load on the output
MNRP cmp vocm cmtp vss sg13_lv_nmos w=1u l=1u ng=1 $ reference half of the outp pair
MNSN vdda outn cmtn vss sg13_lv_nmos w=1u l=1u ng=1 $ senses outn
MNRN cmp vocm cmtn vss sg13_lv_nmos w=1u l=1u ng=1 $ reference half of the outn pair
MPCM cmp cmp vdda vdda sg13_lv_pmos w=0.5u l=2u ng=1 $ 12.5 nA at balance
.ends
