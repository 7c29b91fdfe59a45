saitrak replica loop gain, broken between the shifter output gate0 and the replica unit's gates
.include $ROOT/benches/fixture.spice
xdut vdd 0 in out vref iref trim2 trim1 trim0 settle out vmid vmid gate1 gate2 gate1 gate2
+ gate0 replica_gate mid1 mid2 mid1 mid2 saitrak_core
vsupply vdd 0 {vdd}
vsource source 0 dc 0

vprobe replica_gate gate0 dc 0 ac 0
iprobe 0 replica_gate dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* trim codes 4, 0 and 7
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
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 40 10m 100meg
  let x1 = v(replica_gate)
  set voltage_plot = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 40 10m 100meg
  let x1 = {$voltage_plot}.x1
  let i2 = -i(vprobe)
  if $code = 4
    wrdata loop_replica.txt x1 i2
  else
    wrdata loop_replica_code{$code}.txt x1 i2
  end
end
.endc
.end
