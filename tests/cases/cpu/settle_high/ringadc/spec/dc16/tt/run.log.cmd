cd build/signoff/ringadc/spec/dc16/tt && stdbuf -oL ngspice -b run.sp
