saitrak midpoint loops, broken at each level shifter input, at trim codes 4, 0 and 7
* the shifter input is a gate, so driving it from a source and reading the
* midpoint gives the return ratio; the 1e12 H choke keeps the operating point
.include $ROOT/benches/fixture.spice
xdut vdd 0 in out vref iref trim2 trim1 trim0 settle out vmid vmid gate1 gate2 gate1 gate2
+ gate0 gate0 mid1 mid2 sense_mid1 sense_mid2 saitrak_core
vsupply vdd 0 {vdd}
vsource source 0 dc 0

lbreak1 mid1 sense_mid1 1e12
cbreak1 sense_mid1 drive1 1
vdrive1 drive1 0 dc 0 ac 0
lbreak2 mid2 sense_mid2 1e12
cbreak2 sense_mid2 drive2 1
vdrive2 drive2 0 dc 0 ac 0

.control
set num_threads=1
set worst = 0
foreach code 4 0 7
  if $code = 0
    alterparam trim_b2 = 0
    reset
  end
  if $code = 7
    alterparam trim_b2 = 1
    alterparam trim_b1 = 1
    alterparam trim_b0 = 1
    reset
  end
  foreach pair 1 2
    alter vdrive1 ac = 0
    alter vdrive2 ac = 0
    alter vdrive{$pair} ac = 1
    ac dec 20 1 10meg
    let ratio = vm(mid{$pair})/vm(sense_mid{$pair})
    let peak = vecmax(ratio)
    echo "midpoint{$pair}_return_code{$code} = $&peak"
    if peak > $worst
      set worst = $&peak
    end
  end
end
echo "midpoint_return = $worst"
.endc
.end
