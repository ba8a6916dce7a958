* bench fixture around swale_quad

.include top/swale_quad.spice
.include benches/surround.inc

xdut avdd 0 dvdd inp inn vref outp outn
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 round short reset strobe decision ready swale_quad
