cd /work/main/build/signoff/sram.sim.probe/spec/probe/tt && stdbuf -oL ngspice -b /work/main/build/signoff/sram.sim.probe/spec/probe/tt/run.sp
