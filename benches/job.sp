Numbat-Tune from enable: a 200 kHz tone beside a 3 MHz blocker
.include ../spice/numbat.sp
.include harness.inc
xdut vdd 0 en iref d5 d4 d3 d2 d1 d0 inp inn outp outn vcm tune osc numbat
.param blocker=50m

* supply up by 0.5 us, filter asleep until 1 us, then enabled; the radio's reference follows EN
vvdd vdd 0 dc {vdd} pwl(0 0 0.5u {vdd})
ven enin 0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd})
venir irenin 0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd})

.include search.inc

.control
* The search's AC runs need the enabled operating point, but the transient starts from zero supply, because its
* own enabled operating point failed at slow, code 28.
alter vvdd dc = 0
alter ven dc = 0
alter venir dc = 0
save inp inn outp outn
tran 2n 15u 0 5n
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
wrdata job.txt vid vod
.endc
.end
