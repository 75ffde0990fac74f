cd /work/main/build/signoff/boomr.sim.mepr/spec/mepr/fast_hot && stdbuf -oL ngspice -b /work/main/build/signoff/boomr.sim.mepr/spec/mepr/fast_hot/run.sp
