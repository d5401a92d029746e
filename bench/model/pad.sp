* Jewpa model bench, pad and blocking capacitance
.include ../../circuit/detector.spice

* The capacitors of pa_core on RFOUT are placed from the netlist, between BLOCK and ground for
* C_B and between PAD and ground for the rest, because the extracted values change with the layout.

* SUPPLIES
Vrail VDD 0 {vdd}

* PAD
* The loads of RFOUT in the transmit bench, the 50 ohm load left out. The detector is idle, as
* it is while transmitting.
Vpad PAD 0 DC 0 AC 1
Cpad PAD 0 0.3p
Cw_rfout PAD 0 50f
Xdet PAD TEST TDET TREF VDD 0 detector
Rtest TEST 0 50
Rdet TDET 0 1meg
Cdet TDET 0 5p
Rref TREF 0 1meg
Cref TREF 0 5p

* BLOCKING CAPACITOR
Vblock BLOCK 0 DC 0 AC 1

.save i(vpad) i(vblock)
.csparam hertz=915e6

.control
ac lin 1 $&hertz $&hertz
let pad_farads = -imag(i(vpad)) / (2 * pi * hertz)
let block_farads = -imag(i(vblock)) / (2 * pi * hertz)
set wr_singlescale
set wr_vecnames
wrdata pad.dat pad_farads block_farads
.endc
.end
