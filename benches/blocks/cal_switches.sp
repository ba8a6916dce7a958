cal_switches block bench
.param vdd=3.3
.param test_current=1u
.csparam step={2 * test_current}

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include build/xschem/cal_switches.spice
.include build/xschem/input_ring.spice

vavdd avdd 0 {vdd}

* bridge at half supply through its source resistance
ebridge bridge 0 avdd 0 0.5
rbridge_p bridge inp 2.5k
rbridge_n bridge inn 2.5k

* short and reset from level_up, 20 ns edges; reset falls at 2 us, short rises at 1 us
vshort short_source 0 pwl(0 0 1u 0 1.02u {vdd})
rshort short_source short 1k
vreset reset_source 0 pwl(0 {vdd} 2u {vdd} 2.02u 0)
rreset reset_source reset 1k

xdut inp inn bp bn outp outn short reset avdd 0 cal_switches

* the ring's bases, its emitters on the tail's ptat sink and its collectors
* one Vbe above them, where the folded cascode holds them
xring bp bn collector collector emitter 0 input_ring
btail emitter 0 i=5u*(temper+273.15)/300.15
ecollector collector 0 avdd 0 0.53

* the amplifier's outputs: 5 pF each and its output resistance
voutput output_cm 0 1.2
routp output_cm outp 1g
routn output_cm outn 1g
cload_p outp 0 5p
cload_n outn 0 5p

* test current into bp, stepped from plus to minus with the short on
itest 0 bp pwl(0 0 3u 0 3.1u {test_current} 5u {test_current} 5.2u {-test_current})

.options method=gear reltol=1e-4
.tran 1n 7u 0 5n

.control
set num_threads=1
save bp inn
run
let drop = v(bp) - v(inn)
meas tran drop_plus avg drop from=4.5u to=5u
meas tran drop_minus avg drop from=6.5u to=7u
let short_kohm = (drop_plus - drop_minus) / step / 1e3
echo "short_kohm = $&short_kohm"
.endc
.end
