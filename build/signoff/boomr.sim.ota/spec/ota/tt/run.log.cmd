cd /work/main/build/signoff/boomr.sim.ota/spec/ota/tt && stdbuf -oL ngspice -b /work/main/build/signoff/boomr.sim.ota/spec/ota/tt/run.sp
