* Bootstrapped switch bench

.csparam vdd_c={vdd}

* supplies, one per cell so the step case has its own current
Vss vss 0 0
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd3 vdd3 0 {vdd}
Vdd4 vdd4 0 {vdd}
Vdd5 vdd5 0 {vdd}
Vdd6 vdd6 0 {vdd}

* sampling clock, 35 ns of tracking in a 50 ns period
Vsmp smps 0 pulse(0 {vdd} 4.975n 50p 50p 34.95n 50n)
Rsmp smps smpi 100

* step case into the sampling load
Vin1 src1 0 pwl(0 0.225 10n 0.225 10.05n 0.975 60n 0.975 60.05n 0.225)
Rin1 src1 in1 50
Xb1 in1 out1 smpi gate1 vdd1 vss bootsw
Xload1 out1 vss cap_cmim w=25.3u l=25.3u
Cwire1 out1 vss 30f ; wire estimate of the input bus
Cgate1 gate1 vss 20f ; bottom-plate switch gates of the stage-1 DAC

* on-resistance cases drawing 20 uA late in the first tracking phase
Vin2 src2 0 0.2
Vin3 src3 0 0.4
Vin4 src4 0 0.6
Vin5 src5 0 0.8
Vin6 src6 0 1.0
Rin2 src2 in2 50
Rin3 src3 in3 50
Rin4 src4 in4 50
Rin5 src5 in5 50
Rin6 src6 in6 50
Xb2 in2 out2 smpi gate2 vdd2 vss bootsw
Xb3 in3 out3 smpi gate3 vdd3 vss bootsw
Xb4 in4 out4 smpi gate4 vdd4 vss bootsw
Xb5 in5 out5 smpi gate5 vdd5 vss bootsw
Xb6 in6 out6 smpi gate6 vdd6 vss bootsw
Cwire2 out2 vss 30f ; wire estimate of the input bus
Cwire3 out3 vss 30f ; wire estimate of the input bus
Cwire4 out4 vss 30f ; wire estimate of the input bus
Cwire5 out5 vss 30f ; wire estimate of the input bus
Cwire6 out6 vss 30f ; wire estimate of the input bus
Cgate2 gate2 vss 20f ; bottom-plate switch gates of the stage-1 DAC
Cgate3 gate3 vss 20f ; bottom-plate switch gates of the stage-1 DAC
Cgate4 gate4 vss 20f ; bottom-plate switch gates of the stage-1 DAC
Cgate5 gate5 vss 20f ; bottom-plate switch gates of the stage-1 DAC
Cgate6 gate6 vss 20f ; bottom-plate switch gates of the stage-1 DAC
Itest2 out2 vss pwl(0 0 28n 0 29n 20u 39n 20u 39.5n 0)
Itest3 out3 vss pwl(0 0 28n 0 29n 20u 39n 20u 39.5n 0)
Itest4 out4 vss pwl(0 0 28n 0 29n 20u 39n 20u 39.5n 0)
Itest5 out5 vss pwl(0 0 28n 0 29n 20u 39n 20u 39.5n 0)
Itest6 out6 vss pwl(0 0 28n 0 29n 20u 39n 20u 39.5n 0)

.control
set num_threads=1
tran 10p 100n
let half = vdd_c/2

* measure on-resistance from the change in drop across the switch
echo "boot: on-resistance"
let ron_max_ohm = 0
foreach k 2 3 4 5 6
  let drop = v(in{$k})-v(out{$k})
  meas tran drop0 find drop at=27.5n
  meas tran drop1 find drop at=38.5n
  let ron = (drop1-drop0)/20e-6
  echo "ron of case $k: $&ron ohm"
  let ron_max_ohm = max(ron_max_ohm, ron)
end
echo "ron_max_ohm = $&ron_max_ohm"

* measure tracking error 10 ns after each full-scale step
echo "boot: tracking"
meas tran err_up find v(out1) at=20.05n
meas tran err_down find v(out1) at=70.05n
let track_err_mv = 1e3*max(abs(err_up-0.975), abs(err_down-0.225))
echo "track_err_mv = $&track_err_mv"

* time the turn-off from smp to the gate below 0.2 V
meas tran tsmpoff when v(smpi)=$&half fall=1 from=35n
meas tran tgateoff when v(gate1)=0.2 fall=1 from=35n
let toff_ps = 1e12*(tgateoff-tsmpoff)
echo "toff_ps = $&toff_ps"

* average the supply current of the step case over one period
meas tran qdd integ i(vdd1) from=45n to=95n
let idd_ua = -1e6*qdd/50e-9
echo "idd_ua = $&idd_ua"

* find the worst terminal-to-terminal voltage of every device
echo "boot: device stress"
let vstress = 0
foreach k 1 2 3 4 5 6
  let vstress = max(vstress, vecmax(abs(v(smpi)-v(vss))))
  let vstress = max(vstress, vecmax(abs(v(smpi)-v(xb{$k}.smpb))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.smpb)-v(vss))))
  let vstress = max(vstress, vecmax(abs(v(smpi)-v(vdd{$k}))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.smpb)-v(vdd{$k}))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.smpb)-v(xb{$k}.smpd))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.smpd)-v(vss))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.smpd)-v(vdd{$k}))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.smpd)-v(xb{$k}.dis))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.dis)-v(vss))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.dis)-v(vdd{$k}))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.smpd)-v(xb{$k}.dl1))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.dl1)-v(vss))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.dl1)-v(vdd{$k}))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.dl1)-v(xb{$k}.dl2))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.dl2)-v(vss))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.dl2)-v(vdd{$k}))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.dl2)-v(xb{$k}.rel))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.rel)-v(vss))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.rel)-v(vdd{$k}))))
  let vstress = max(vstress, vecmax(abs(v(gate{$k})-v(out{$k}))))
  let vstress = max(vstress, vecmax(abs(v(gate{$k})-v(in{$k}))))
  let vstress = max(vstress, vecmax(abs(v(in{$k})-v(out{$k}))))
  let vstress = max(vstress, vecmax(abs(v(gate{$k})-v(xb{$k}.cbt))))
  let vstress = max(vstress, vecmax(abs(v(gate{$k})-v(vdd{$k}))))
  let vstress = max(vstress, vecmax(abs(v(vdd{$k})-v(xb{$k}.cbt))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.smpb)-v(xb{$k}.cbb))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.cbb)-v(vss))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.rel)-v(xb{$k}.cbb))))
  let vstress = max(vstress, vecmax(abs(v(gate{$k})-v(xb{$k}.cbb))))
  let vstress = max(vstress, vecmax(abs(v(in{$k})-v(xb{$k}.cbb))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.x)-v(xb{$k}.cbt))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.x)-v(gate{$k}))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.smpd)-v(xb{$k}.cbb))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.smpd)-v(xb{$k}.x))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.x)-v(xb{$k}.cbb))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.x)-v(vdd{$k}))))
  let vstress = max(vstress, vecmax(abs(v(vdd{$k})-v(xb{$k}.mid))))
  let vstress = max(vstress, vecmax(abs(v(gate{$k})-v(xb{$k}.mid))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.dis)-v(xb{$k}.mid))))
  let vstress = max(vstress, vecmax(abs(v(xb{$k}.mid)-v(vss))))
end
let vmax_stress_v = vstress
echo "vmax_stress_v = $&vmax_stress_v"
.endc

.end
