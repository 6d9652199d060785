* Numbat-Tune test fixture: the radio around the filter
* The deck defines vvdd, ven (EN), venir (the radio's reference enable) and the filter.
* TUNE is low unless a deck sets tune=1 (high throughout) or moves tune_start, tune_stop and tune_again
* (the second rise) into its run.

.param code=35 acsig=1 vicm=0 amp=50m ftone=200k blocker=0 fblock=3meg
.param b5={floor(code/32)} b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* bench supply for the drivers and the radio
vbench vbench 0 {vdd}

* enable, tune and code drivers
* EN, the radio's enable and TUNE are ideal copies of the deck's sources. Kit gates driving them idle with one
* device at exactly zero drain-source voltage, and whole-filter transients stalled there at random times (a kit
* buffer's inner node, then node en behind a kit inverter, in wake at tt at 35.6 and 36.0 us).
een en 0 enin 0 1
eiren iren 0 irenin 0 1

* tune-mode driver
.param tune=0 tune_start=1 tune_stop=2 tune_again=3
vtune tunein 0 pwl(0 {tune*vdd} {tune_start} {tune*vdd} {tune_start+1n} {vdd} {tune_stop} {vdd} {tune_stop+1n} {tune*vdd}
+ {tune_again} {tune*vdd} {tune_again+1n} {vdd})
etune tune 0 tunein 0 1

* A deck's .control sets a bit by altering its gain, 0 or 1.
eb5 b5in 0 vbench 0 {b5}
eb4 b4in 0 vbench 0 {b4}
eb3 b3in 0 vbench 0 {b3}
eb2 b2in 0 vbench 0 {b2}
eb1 b1in 0 vbench 0 {b1}
eb0 b0in 0 vbench 0 {b0}
xd5 d5 b5in vbench 0 sg13g2_buf_1
xd4 d4 b4in vbench 0 sg13g2_buf_1
xd3 d3 b3in vbench 0 sg13g2_buf_1
xd2 d2 b2in vbench 0 sg13g2_buf_1
xd1 d1 b1in vbench 0 sg13g2_buf_1
xd0 d0 b0in vbench 0 sg13g2_buf_1

* radio's reference: sg13_lv mirror, gate pulled up while iren is low
iradio rgate 0 {iref}
xrdiode rgate rgate vbench vbench sg13_lv_pmos w=8u l=2u
xrout iref rgate vbench vbench sg13_lv_pmos w=8u l=2u
xroff rgate iren vbench vbench sg13_lv_pmos w=1u l=0.13u

* signal: 2 kOhm per side around VCM, tone and blocker
* vsig is the differential input itself, so .noise refers to it directly.
evcm cmref 0 vcm 0 1
vicm cmin cmref {vicm}
vsig sig 0 dc 0 ac {acsig} sin(0 {amp/2} {ftone})
etp tp cmin sig 0 0.5
etn tn cmin sig 0 -0.5
vbp sp tp sin(0 {blocker/4} {fblock})
vbn sn tn sin(0 {-blocker/4} {fblock})
rsp sp inp 2k
rsn sn inn 2k

* next stage
.param cload=0.5p
clp outp 0 {cload}
cln outn 0 {cload}

* the search logic's input
cosc osc 0 0.1p
