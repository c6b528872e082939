* Comparator decisions at 1 mV and at full swing

vsup vdd 0 {vdd}
vcmp vdd_cmp 0 {vdd}

* drive the clock through a kit buffer
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 487.28n 976.5625n)
xclkbuf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* step the inputs during reset (+-1 mV at 0.9 V, +-0.6 V, then +-1 mV at 0.8 and 1.0 V)
vinp inp_src 0 pwl(0.0000n 0.9005 776.5625n 0.9005 777.5625n 0.8995 1753.1250n 0.8995 1754.1250n 1.2000 2729.6875n 1.2000 2730.6875n 0.8995 3706.2500n 0.8995 3707.2500n 0.9005 4682.8125n 0.9005 4683.8125n 0.6000 5659.3750n 0.6000 5660.3750n 0.8005 6635.9375n 0.8005 6636.9375n 0.7995 7612.5000n 0.7995 7613.5000n 1.0005 8589.0625n 1.0005 8590.0625n 0.9995)
vinn inn_src 0 pwl(0.0000n 0.8995 776.5625n 0.8995 777.5625n 0.9005 1753.1250n 0.9005 1754.1250n 0.6000 2729.6875n 0.6000 2730.6875n 0.9005 3706.2500n 0.9005 3707.2500n 0.8995 4682.8125n 0.8995 4683.8125n 1.2000 5659.3750n 1.2000 5660.3750n 0.7995 6635.9375n 0.7995 6636.9375n 0.8005 7612.5000n 0.8005 7613.5000n 0.9995 8589.0625n 0.9995 8590.0625n 1.0005)
rinp inp_src inp 10k
rinn inn_src inn 10k

xdut inp inn clk outp outn vdd_cmp 0 comparator

* load with the DAC select input and the bitstream buffer
xloadp outp 0 0 vdd vdd outp_load sky130_fd_sc_hd__inv_1
xloadn outn 0 0 vdd vdd outn_load sky130_fd_sc_hd__inv_1

.control
tran 0.05n 9850n 0 0.1n

let half = 0.5*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let low = 0.1*v(vdd)[0]
compose expected values 1 0 1 0 1 0 1 0 1 0
let errors = 0
let missing = 0
let worst = 0
let k = 0

* check each decision, held until the end of its cycle
while k < 10
  let start = 100n + k*976.5625n
  let sample = start + 946n
  meas tran levelp find v(outp) at=$&sample
  meas tran leveln find v(outn) at=$&sample
  let wanted = levelp
  let unwanted = leveln
  if expected[k] < 0.5
    let wanted = leveln
    let unwanted = levelp
  end
  if wanted < high
    let errors = errors + 1
  end
  if unwanted > low
    let errors = errors + 1
  end
  let k = k + 1
end

* time each decision after the first, whose latch starts in either state
let k = 1
while k < 10
  let start = 100n + k*976.5625n
  let sample = start + 946n
  let clkrise = -1
  let edgep = -1
  let edgen = -1
  meas tran clkrise when v(clk)=$&half rise=1 td=$&start
  meas tran edgep when v(outp)=$&half td=$&clkrise
  meas tran edgen when v(outn)=$&half td=$&clkrise
  let last = edgep
  if edgen > edgep
    let last = edgen
  end
  if clkrise < start
    let missing = missing + 1
  end
  if edgep < clkrise
    let missing = missing + 1
  end
  if edgen < clkrise
    let missing = missing + 1
  end
  if last > sample
    let missing = missing + 1
  end
  if last - clkrise > worst
    let worst = last - clkrise
  end
  let k = k + 1
end

* average supply current over the timed cycles
meas tran icmp avg i(vcmp) from=1076.5625n to=9840n

let delay_ns = worst*1e9
let idd_ua = -icmp*1e6
print errors
print idd_ua
if missing = 0
  print delay_ns
else
  echo comparator: $&missing missing output edges, no delay figure
end
.endc

.end
