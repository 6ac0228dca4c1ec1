cd /work/main/build/signoff/runquil.sim.ls/spec/ls/tt && stdbuf -oL ngspice -b /work/main/build/signoff/runquil.sim.ls/spec/ls/tt/run.sp
