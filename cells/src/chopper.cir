* ------------------------------------------------------------------------------
* chopper.cir  --  chopper switch quad with half-size dummies
* ------------------------------------------------------------------------------
.subckt chopper ina inb outa outb ch ch_n chb chb_n vdda vss
*.in  ina inb ch ch_n chb chb_n
*.out outa outb

* straight, ina to outa
MN1  outa ch    ina  vss  sg13_lv_nmos w=2u   l=0.13u ng=1 $ NMOS is nearly off at the slow corner, where the PMOS carries the input
MP1  outa ch_n  ina  vdda sg13_lv_pmos w=6u   l=0.13u ng=1 $ about 3 kOhm at ss, 0 C, 1.08 V, so its noise stays small
MN2  ina  ch_n  ina  vss  sg13_lv_nmos w=1u   l=0.13u ng=1 $ half-size dummy, input side
MN3  outa ch_n  outa vss  sg13_lv_nmos w=1u   l=0.13u ng=1 $ half-size dummy, output side
MP2  ina  ch    ina  vdda sg13_lv_pmos w=3u   l=0.13u ng=1 $ half-size dummy, input side
MP3  outa ch    outa vdda sg13_lv_pmos w=3u   l=0.13u ng=1 $ half-size dummy, output side

* straight, inb to outb
MN4  outb ch    inb  vss  sg13_lv_nmos w=2u   l=0.13u ng=1 $ matches MN1
MP4  outb ch_n  inb  vdda sg13_lv_pmos w=6u   l=0.13u ng=1 $ matches MP1
MN5  inb  ch_n  inb  vss  sg13_lv_nmos w=1u   l=0.13u ng=1 $ half-size dummy
MN6  outb ch_n  outb vss  sg13_lv_nmos w=1u   l=0.13u ng=1 $ half-size dummy
MP5  inb  ch    inb  vdda sg13_lv_pmos w=3u   l=0.13u ng=1 $ half-size dummy
MP6  outb ch    outb vdda sg13_lv_pmos w=3u   l=0.13u ng=1 $ half-size dummy

* crossed, ina to outb
MN7  outb chb   ina  vss  sg13_lv_nmos w=2u   l=0.13u ng=1 $ matches MN1
MP7  outb chb_n ina  vdda sg13_lv_pmos w=6u   l=0.13u ng=1 $ matches MP1
MN8  ina  chb_n ina  vss  sg13_lv_nmos w=1u   l=0.13u ng=1 $ half-size dummy
MN9  outb chb_n outb vss  sg13_lv_nmos w=1u   l=0.13u ng=1 $ half-size dummy
MP8  ina  chb   ina  vdda sg13_lv_pmos w=3u   l=0.13u ng=1 $ half-size dummy
MP9  outb chb   outb vdda sg13_lv_pmos w=3u   l=0.13u ng=1 $ half-size dummy

* crossed, inb to outa
MN10 outa chb   inb  vss  sg13_lv_nmos w=2u   l=0.13u ng=1 $ matches MN1
MP10 outa chb_n inb  vdda sg13_lv_pmos w=6u   l=0.13u ng=1 $ matches MP1
MN11 inb  chb_n inb  vss  sg13_lv_nmos w=1u   l=0.13u ng=1 $ half-size dummy
MN12 outa chb_n outa vss  sg13_lv_nmos w=1u   l=0.13u ng=1 $ half-size dummy
MP11 inb  chb   inb  vdda sg13_lv_pmos w=3u   l=0.13u ng=1 $ half-size dummy
MP12 outa chb   outa vdda sg13_lv_pmos w=3u   l=0.13u ng=1 $ half-size dummy
.ends
