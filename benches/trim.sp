saitrak high-pass corner at every trim code
.include $ROOT/benches/fixture.spice
xdut vdd 0 in out vref iref trim2 trim1 trim0 settle saitrak
vsupply vdd 0 {vdd}
vsource source 0 dc 0 ac 1

.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code/4)
  let bit1 = floor($code/2) - 2*bit2
  let bit0 = $code - 2*floor($code/2)
  alterparam trim_b2 = $&bit2
  alterparam trim_b1 = $&bit1
  alterparam trim_b0 = $&bit0
  reset
  ac dec 50 10 100k
  meas ac peak_db max vdb(out)
  let threshold = peak_db - 3
  meas ac f_hp_hz when vdb(out)=$&threshold rise=1
  echo "f_hp_code$code = $&f_hp_hz"
  print f_hp_hz >> trim_raw.txt
end
.endc
.end
