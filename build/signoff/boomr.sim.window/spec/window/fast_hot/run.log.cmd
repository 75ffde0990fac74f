cd /work/main/build/signoff/boomr.sim.window/spec/window/fast_hot && stdbuf -oL ngspice -b /work/main/build/signoff/boomr.sim.window/spec/window/fast_hot/run.sp
