cd build/signoff/ringadc/spec/settle/tt_sample_2 && stdbuf -oL ngspice -b run.sp
