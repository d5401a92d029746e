* Jewpa model bench, edge noise of the LO chain
.include ../../circuit/lo_buffer.spice
.include ../../circuit/xor_rf.spice
.include ../../circuit/setreset_latch.spice
.include ../../circuit/pa_driver.spice

* Each stage of the set path is biased with its input where its output sits at mid-rail, with
* the next stage as its load. The stages stand apart and their inputs are ideal, so each output
* carries the noise of its own stage only.

* SUPPLIES
Vrail VDD 0 {vdd}
Vlow LOW 0 0

* LO BUFFER
* Its line feeds the P input of one XOR and the N input of another.
Vbuf_in BUF_IN 0 DC {vdd/2} AC 1
Xbuf BUF_IN VDD LINE VDD 0 lo_buffer
Cw_line LINE 0 10f
Xbuf_load_p LINE LINE LOW VDD BUF_LOAD_P VDD 0 xor_rf
Xbuf_load_n LINE LINE VDD LOW BUF_LOAD_N VDD 0 xor_rf
Cbuf_load_p BUF_LOAD_P 0 5f
Cbuf_load_n BUF_LOAD_N 0 5f

* XOR
* D low selects the P line. N is tied to P, since its branch is off.
Vxor_in XOR_IN 0 DC {vdd/2} AC 1
Xxor XOR_IN XOR_IN LOW VDD XOR_OUT VDD 0 xor_rf
Cw_xor XOR_OUT 0 5f
Xxor_load XOR_OUT VDD LOW LOW XOR_LOAD VDD 0 setreset_latch
Cxor_load XOR_LOAD 0 10f

* LATCH
* AB and B high hold RB low and so YB high, which opens the latch's loop as it is at the start
* of a set edge. Y then follows A through the set NAND and its own stage.
Vlatch_in LATCH_IN 0 DC {vdd/2} AC 1
Xlatch LATCH_IN VDD VDD VDD Y VDD 0 setreset_latch
Cw_y Y 0 10f
Xdrv Y VDD NPRE PPRE VDD 0 pa_driver
Cload_npre NPRE 0 46f
Cload_ppre PPRE 0 175f

.csparam rail_volts={vdd}

.control
* KLU gives wrong .noise results, so the sparse solver is used
option sparse
let half = rail_volts / 2
set wr_singlescale
set wr_vecnames

* SWITCHING POINTS
* A coarse sweep finds each switching point and a fine one places it, because the latch's two
* stages together move Y by about 0.2 V for each millivolt at A.
dc vbuf_in 0 $&rail_volts 1m
meas dc buf_coarse when v(line)=$&half fall=1
let buf_from = buf_coarse - 2m
let buf_to = buf_coarse + 2m
dc vbuf_in $&buf_from $&buf_to 10u
meas dc buf_trip when v(line)=$&half fall=1
set buf_trip = "$&buf_trip"

dc vxor_in 0 $&rail_volts 1m
meas dc xor_coarse when v(xor_out)=$&half fall=1
let xor_from = xor_coarse - 2m
let xor_to = xor_coarse + 2m
dc vxor_in $&xor_from $&xor_to 10u
meas dc xor_trip when v(xor_out)=$&half fall=1
set xor_trip = "$&xor_trip"

dc vlatch_in 0 $&rail_volts 1m
meas dc latch_coarse when v(y)=$&half rise=1
let latch_from = latch_coarse - 2m
let latch_to = latch_coarse + 2m
dc vlatch_in $&latch_from $&latch_to 10u
meas dc latch_trip when v(y)=$&half rise=1
set latch_trip = "$&latch_trip"

alter vbuf_in dc = $buf_trip
alter vxor_in dc = $xor_trip
alter vlatch_in dc = $latch_trip
op
wrdata noise_bias.dat v(line) v(xor_out) v(y)

* OUTPUT NOISE
* The spectra are written and the band is integrated by the bench.
noise v(line) vbuf_in dec 20 100k 100g
setplot previous
wrdata noise_buffer.dat onoise_spectrum
noise v(xor_out) vxor_in dec 20 100k 100g
setplot previous
wrdata noise_xor.dat onoise_spectrum
noise v(y) vlatch_in dec 20 100k 100g
setplot previous
wrdata noise_latch.dat onoise_spectrum
.endc
.end
