cd build/signoff/ringadc/spec/settle/tt_sample_1 && stdbuf -oL ngspice -b run.sp
