* ------------------------------------------------------------------------------
* postamp.cir  --  switches and capacitors of the gain-of-10 stage
* ------------------------------------------------------------------------------
.subckt postamp vdda vss inp inn vocm phi1 phi1_n phi2 phi2_n phi1e phi1e_n hold hold_n x3p x3n y3p y3n
*.in  inp inn vocm phi1 phi1_n phi2 phi2_n phi1e phi1e_n hold hold_n y3p y3n
*.out x3p x3n

* gain stage, side p
CIN3P c1p s3p cap_cmim w=40.772u l=40.772u $ 10 Cu input, sets the gain of 10
CFB3P c2p s3p cap_cmim w=12.857u l=12.857u $ 1 Cu feedback
COS3P s3p x3n cap_cmim w=25.767u l=25.767u $ holds the OTA offset, 1 pF keeps the feedback factor
MZ3PN s3p phi1e vocm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ summing node to vocm, opens first
MZ3PP s3p phi1e_n vocm vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MA3PN x3n phi1 y3p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ offset sampling, OTA at unity gain
MA3PP x3n phi1_n y3p vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MI3PN c1p phi1 inp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ samples the biquad
MI3PP c1p phi1_n inp vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MJ3PN c1p phi2 vocm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ transfer
MJ3PP c1p phi2_n vocm vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MC3PN c2p phi1e vocm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ feedback cleared on the inner phase, after MF3 opens
MC3PP c2p phi1e_n vocm vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MF3PN c2p phi1_n y3p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ closed except in phi1, holds the output
MF3PP c2p phi1 y3p vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MH3PN y3p hold vocm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output to vocm
MH3PP y3p hold_n vocm vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
* gain stage, side n
CIN3N c1n s3n cap_cmim w=40.772u l=40.772u $ 10 Cu input, sets the gain of 10
CFB3N c2n s3n cap_cmim w=12.857u l=12.857u $ 1 Cu feedback
COS3N s3n x3p cap_cmim w=25.767u l=25.767u $ holds the OTA offset, 1 pF keeps the feedback factor
MZ3NN s3n phi1e vocm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ summing node to vocm, opens first
MZ3NP s3n phi1e_n vocm vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MA3NN x3p phi1 y3n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ offset sampling, OTA at unity gain
MA3NP x3p phi1_n y3n vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MI3NN c1n phi1 inn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ samples the biquad
MI3NP c1n phi1_n inn vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MJ3NN c1n phi2 vocm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ transfer
MJ3NP c1n phi2_n vocm vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MC3NN c2n phi1e vocm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ feedback cleared on the inner phase, after MF3 opens
MC3NP c2n phi1e_n vocm vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MF3NN c2n phi1_n y3n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ closed except in phi1, holds the output
MF3NP c2n phi1 y3n vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
MH3NN y3n hold vocm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output to vocm
MH3NP y3n hold_n vocm vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ PMOS half, twice as wide
.ends
