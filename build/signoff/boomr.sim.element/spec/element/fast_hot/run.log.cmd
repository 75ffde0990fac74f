cd /work/main/build/signoff/boomr.sim.element/spec/element/fast_hot && stdbuf -oL ngspice -b /work/main/build/signoff/boomr.sim.element/spec/element/fast_hot/run.sp
