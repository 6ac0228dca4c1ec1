* rq_pcell: pmos current-memory cell with its control shifters
.subckt rq_pcell xp sbus sel smp vdd vddh vss

* control shifters
xshift_sel sel sel_high sel_low vdd vddh vss rq_ls
xshift_smp smp smp_high smp_low vdd vddh vss rq_ls

xcore xp sbus sel_low smp_low smp_high vddh vss rq_pcore
.ends rq_pcell
