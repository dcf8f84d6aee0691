margin sample, ladder taps at every code
.include {header}
.include {netlist}

vsupply vdd 0 {{vdd}}
vground vss 0 0
.param code=0
vtrim0 trim0 0 {{vdd*(floor(code/1)-2*floor(code/2))}}
vtrim1 trim1 0 {{vdd*(floor(code/2)-2*floor(code/4))}}
vtrim2 trim2 0 {{vdd*(floor(code/4)-2*floor(code/8))}}
vtrim3 trim3 0 {{vdd*floor(code/8)}}
xladder trim0 trim1 trim2 trim3 vref vdd vss ref_ladder

.control
set num_threads=1
set count = 0
while $count lt 16
  alterparam code = $count
  reset
  op
  let value = v(vref)
  echo "tap.$count = $&value"
  let value = $count + 1
  set count = "$&value"
end
.endc
.end
