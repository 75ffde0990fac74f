cd /work/main/build/signoff/boomr.sim.ptat/spec/ptat/tt && stdbuf -oL ngspice -b /work/main/build/signoff/boomr.sim.ptat/spec/ptat/tt/run.sp
