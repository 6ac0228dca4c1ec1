* rq_parray: 32 pmos memory cells and the transfer cell (32)
.subckt rq_parray xp sbus
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15 smp16 smp17 smp18 smp19 smp20 smp21 smp22 smp23 smp24 smp25 smp26 smp27 smp28 smp29 smp30 smp31 smp32
+ vdd vddh vss

xcell0 xp sbus sel0 smp0 vdd vddh vss rq_pcell
xcell1 xp sbus sel1 smp1 vdd vddh vss rq_pcell
xcell2 xp sbus sel2 smp2 vdd vddh vss rq_pcell
xcell3 xp sbus sel3 smp3 vdd vddh vss rq_pcell
xcell4 xp sbus sel4 smp4 vdd vddh vss rq_pcell
xcell5 xp sbus sel5 smp5 vdd vddh vss rq_pcell
xcell6 xp sbus sel6 smp6 vdd vddh vss rq_pcell
xcell7 xp sbus sel7 smp7 vdd vddh vss rq_pcell
xcell8 xp sbus sel8 smp8 vdd vddh vss rq_pcell
xcell9 xp sbus sel9 smp9 vdd vddh vss rq_pcell
xcell10 xp sbus sel10 smp10 vdd vddh vss rq_pcell
xcell11 xp sbus sel11 smp11 vdd vddh vss rq_pcell
xcell12 xp sbus sel12 smp12 vdd vddh vss rq_pcell
xcell13 xp sbus sel13 smp13 vdd vddh vss rq_pcell
xcell14 xp sbus sel14 smp14 vdd vddh vss rq_pcell
xcell15 xp sbus sel15 smp15 vdd vddh vss rq_pcell
xcell16 xp sbus sel16 smp16 vdd vddh vss rq_pcell
xcell17 xp sbus sel17 smp17 vdd vddh vss rq_pcell
xcell18 xp sbus sel18 smp18 vdd vddh vss rq_pcell
xcell19 xp sbus sel19 smp19 vdd vddh vss rq_pcell
xcell20 xp sbus sel20 smp20 vdd vddh vss rq_pcell
xcell21 xp sbus sel21 smp21 vdd vddh vss rq_pcell
xcell22 xp sbus sel22 smp22 vdd vddh vss rq_pcell
xcell23 xp sbus sel23 smp23 vdd vddh vss rq_pcell
xcell24 xp sbus sel24 smp24 vdd vddh vss rq_pcell
xcell25 xp sbus sel25 smp25 vdd vddh vss rq_pcell
xcell26 xp sbus sel26 smp26 vdd vddh vss rq_pcell
xcell27 xp sbus sel27 smp27 vdd vddh vss rq_pcell
xcell28 xp sbus sel28 smp28 vdd vddh vss rq_pcell
xcell29 xp sbus sel29 smp29 vdd vddh vss rq_pcell
xcell30 xp sbus sel30 smp30 vdd vddh vss rq_pcell
xcell31 xp sbus sel31 smp31 vdd vddh vss rq_pcell
xcell32 xp sbus sel32 smp32 vdd vddh vss rq_pcell

* straps
cxp xp vss 250f
csbus sbus vss 200f
.ends rq_parray
