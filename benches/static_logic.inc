* calibration logic held still: trim code, round, short, reset and strobe from
* .params code, round_on, short_on, reset_on, strobe_on at the dvdd level

vtrim0 trim0 0 {vddd * (floor(code / 1) - 2 * floor(code / 2))}
vtrim1 trim1 0 {vddd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim2 0 {vddd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3 trim3 0 {vddd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim4 trim4 0 {vddd * (floor(code / 16) - 2 * floor(code / 32))}
vtrim5 trim5 0 {vddd * (floor(code / 32) - 2 * floor(code / 64))}
vtrim6 trim6 0 {vddd * (floor(code / 64) - 2 * floor(code / 128))}
vtrim7 trim7 0 {vddd * (floor(code / 128) - 2 * floor(code / 256))}
vround round 0 {vddd * round_on}
vshort short 0 {vddd * short_on}
vreset reset 0 {vddd * reset_on}
vstrobe strobe 0 {vddd * strobe_on}
