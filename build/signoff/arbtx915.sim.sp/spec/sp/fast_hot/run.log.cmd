cd /work/main/build/signoff/arbtx915.sim.sp/spec/sp/fast_hot && stdbuf -oL ngspice -b /work/main/build/signoff/arbtx915.sim.sp/spec/sp/fast_hot/run.sp
