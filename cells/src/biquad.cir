* ------------------------------------------------------------------------------
* biquad.cir  --  switches and capacitors of the low-Q biquad
* ------------------------------------------------------------------------------
.subckt biquad vdda vss inp inn vocm phi1 phi1_n phi2 phi2_n phi1e phi1e_n phi2e phi2e_n rst rst_n x1p x1n y1p y1n x2p x2n y2p y2n
*.in  inp inn vocm phi1 phi1_n phi2 phi2_n phi1e phi1e_n phi2e phi2e_n rst rst_n y1p y1n y2p y2n
*.out x1p x1n x2p x2n

* first integrator, side p
CIN1P ia1p s1p cap_cmim w=12.857u l=12.857u $ input, 1 Cu, sampled at the end of phi1
CDL1P id1p s1p cap_cmim w=9.076u l=9.076u $ half Cu, subtracts the step since the last phi2
CFB1P if1p s1p cap_cmim w=12.857u l=12.857u $ feedback from the output, 1 Cu
CINT1P ca1p co1p cap_cmim w=67.77u l=67.77u $ 27.6 Cu, pre-warped with the damping so the network lies on H(s)
COS1P s1p x1n cap_cmim w=31.568u l=31.568u $ 6 Cu, divides the charge of the offset switches
MZ1PN s1p phi1e vocm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ summing node to vocm, opens first; small, since its charge mismatch is integrated
MZ1PP s1p phi1e_n vocm vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 $ PMOS half, twice as wide
MA1PN x1n phi1 y1p vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ offset sampling; small, since its charge mismatch is stored as offset
MA1PP x1n phi1_n y1p vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 $ PMOS half, twice as wide
MCS1PN s1p phi2 ca1p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ integrator in during phi2
MCS1PP s1p phi2_n ca1p vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MCO1PN co1p phi2 y1p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ integrator out during phi2
MCO1PP co1p phi2_n y1p vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MR1PN ca1p rst co1p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ reset
MR1PP ca1p rst_n co1p vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MI1PN ia1p phi1 inp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ input sample
MI1PP ia1p phi1_n inp vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MJ1PN ia1p phi2 vocm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ input transfer
MJ1PP ia1p phi2_n vocm vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MD1PN id1p phi2e inp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ input step, opens before the integrator
MD1PP id1p phi2e_n inp vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MF1PN if1p phi1 y2n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ crossed, so the feedback subtracts
MF1PP if1p phi1_n y2n vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MG1PN if1p phi2 vocm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ feedback transfer
MG1PP if1p phi2_n vocm vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
* first integrator, side n
CIN1N ia1n s1n cap_cmim w=12.857u l=12.857u $ input, 1 Cu, sampled at the end of phi1
CDL1N id1n s1n cap_cmim w=9.076u l=9.076u $ half Cu, subtracts the step since the last phi2
CFB1N if1n s1n cap_cmim w=12.857u l=12.857u $ feedback from the output, 1 Cu
CINT1N ca1n co1n cap_cmim w=67.77u l=67.77u $ 27.6 Cu, pre-warped with the damping so the network lies on H(s)
COS1N s1n x1p cap_cmim w=31.568u l=31.568u $ 6 Cu, divides the charge of the offset switches
MZ1NN s1n phi1e vocm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ summing node to vocm, opens first; small, since its charge mismatch is integrated
MZ1NP s1n phi1e_n vocm vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 $ PMOS half, twice as wide
MA1NN x1p phi1 y1n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ offset sampling; small, since its charge mismatch is stored as offset
MA1NP x1p phi1_n y1n vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 $ PMOS half, twice as wide
MCS1NN s1n phi2 ca1n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ integrator in during phi2
MCS1NP s1n phi2_n ca1n vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MCO1NN co1n phi2 y1n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ integrator out during phi2
MCO1NP co1n phi2_n y1n vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MR1NN ca1n rst co1n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ reset
MR1NP ca1n rst_n co1n vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MI1NN ia1n phi1 inn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ input sample
MI1NP ia1n phi1_n inn vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MJ1NN ia1n phi2 vocm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ input transfer
MJ1NP ia1n phi2_n vocm vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MD1NN id1n phi2e inn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ input step, opens before the integrator
MD1NP id1n phi2e_n inn vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MF1NN if1n phi1 y2p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ crossed, so the feedback subtracts
MF1NP if1n phi1_n y2p vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MG1NN if1n phi2 vocm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ feedback transfer
MG1NP if1n phi2_n vocm vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
* second integrator, side p
CIN2P i2p s2p cap_cmim w=18.204u l=18.204u $ 2 Cu from the first integrator
CDM2P d2p s2p cap_cmim w=18.61u l=18.61u $ 2.09 Cu damping, pre-warped with the first integrator
CINT2P cb2p co2p cap_cmim w=69.469u l=69.469u $ 29 Cu integrator
COS2P s2p x2n cap_cmim w=18.204u l=18.204u $ holds the OTA offset
MZ2PN s2p phi2e vocm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ summing node to vocm, opens first
MZ2PP s2p phi2e_n vocm vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MA2PN x2n phi2 y2p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ offset sampling, OTA at unity gain
MA2PP x2n phi2_n y2p vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MCS2PN s2p phi1 cb2p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ integrator in during phi1
MCS2PP s2p phi1_n cb2p vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MCO2PN co2p phi1 y2p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ integrator out during phi1
MCO2PP co2p phi1_n y2p vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MR2PN cb2p rst co2p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ reset
MR2PP cb2p rst_n co2p vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MI2PN i2p phi2 y1p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ samples the first integrator
MI2PP i2p phi2_n y1p vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MJ2PN i2p phi1 vocm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ transfer
MJ2PP i2p phi1_n vocm vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
ME2PN d2p phi1 y2p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ damping across the integrator
ME2PP d2p phi1_n y2p vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MK2PN d2p phi2 vocm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ damping cleared
MK2PP d2p phi2_n vocm vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
* second integrator, side n
CIN2N i2n s2n cap_cmim w=18.204u l=18.204u $ 2 Cu from the first integrator
CDM2N d2n s2n cap_cmim w=18.61u l=18.61u $ 2.09 Cu damping, pre-warped with the first integrator
CINT2N cb2n co2n cap_cmim w=69.469u l=69.469u $ 29 Cu integrator
COS2N s2n x2p cap_cmim w=18.204u l=18.204u $ holds the OTA offset
MZ2NN s2n phi2e vocm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ summing node to vocm, opens first
MZ2NP s2n phi2e_n vocm vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MA2NN x2p phi2 y2n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ offset sampling, OTA at unity gain
MA2NP x2p phi2_n y2n vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MCS2NN s2n phi1 cb2n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ integrator in during phi1
MCS2NP s2n phi1_n cb2n vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MCO2NN co2n phi1 y2n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ integrator out during phi1
MCO2NP co2n phi1_n y2n vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MR2NN cb2n rst co2n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ reset
MR2NP cb2n rst_n co2n vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MI2NN i2n phi2 y1n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ samples the first integrator
MI2NP i2n phi2_n y1n vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MJ2NN i2n phi1 vocm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ transfer
MJ2NP i2n phi1_n vocm vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
ME2NN d2n phi1 y2n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ damping across the integrator
ME2NP d2n phi1_n y2n vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MK2NN d2n phi2 vocm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ damping cleared
MK2NP d2n phi2_n vocm vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
.ends
