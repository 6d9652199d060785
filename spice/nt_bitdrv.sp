* Numbat-Tune bit driver: true and complement gates of one switch pair, both high at VG
.subckt nt_bitdrv VDD VSS VG D T C

* T and C are driven from DB and D through equal paths, so a bit's two edges start together.
* The pull-downs are starved by a device on VG. T rises and C falls in about 40 ns, while T
* falls over 60 to 100 ns, so a bit joining OUT is in before the bits leaving it are out.
XDBN DB D VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XDBP DB D VDD VDD sg13_lv_pmos w=0.6u l=0.5u

* complement
XICN C D SC VSS sg13_lv_nmos w=0.3u l=0.5u
XICS SC VG VSS VSS sg13_lv_nmos w=0.3u l=3u ; C fall limit
XICP C D VG VG sg13_lv_pmos w=0.3u l=1u ; weak, C charges from VG

* true
XITN T DB ST VSS sg13_lv_nmos w=0.3u l=0.5u
XITS ST VG VSS VSS sg13_lv_nmos w=0.15u l=8u ; slow T fall
XITP T DB VG VG sg13_lv_pmos w=0.45u l=0.5u ; sets the T rise
.ends nt_bitdrv
