cd /work/main/build/signoff/boomr.sim.window/spec/window/tt && stdbuf -oL ngspice -b /work/main/build/signoff/boomr.sim.window/spec/window/tt/run.sp
