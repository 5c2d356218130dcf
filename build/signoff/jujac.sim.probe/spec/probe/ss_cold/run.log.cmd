cd /work/main/build/signoff/jujac.sim.probe/spec/probe/ss_cold && stdbuf -oL ngspice -b /work/main/build/signoff/jujac.sim.probe/spec/probe/ss_cold/run.sp
