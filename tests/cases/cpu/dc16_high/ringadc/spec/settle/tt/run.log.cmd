cd build/signoff/ringadc/spec/settle/tt && stdbuf -oL ngspice -b run.sp
