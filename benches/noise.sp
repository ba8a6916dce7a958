swale_quad input noise

.param vdd=3.3 vddd=1.2
.param code=128 round_on=0 short_on=0 reset_on=0 strobe_on=0

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
.include benches/static_logic.inc
.include benches/fixture.inc

* the servo holds the output differential at zero, far below 10 kHz
eservo servo 0 outn outp 1
rservo servo vhold 1e9
cservo vhold 0 1
vac vstep vhold dc 0 ac 1

.control
set num_threads=1
op
noise v(outp, outn) vac lin 1 10k 10k 1
setplot noise1
set filetype=ascii
write noise_parts.raw

* the spectrum for the datasheet; this sweep's densities are plot noise2
noise v(outp, outn) vac dec 10 10 100meg
setplot noise2
set wr_vecnames
set wr_singlescale
wrdata noise_spectrum.txt inoise_spectrum
.endc
.end
