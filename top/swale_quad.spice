* swale_quad top level

.subckt swale_quad avdd avss dvdd inp inn vref outp outn
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 round short reset strobe decision ready
* common-mode loop closed at the core's sense pins
xbody avdd avss dvdd inp inn vref outp outn outp outn
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 round short reset strobe decision ready swale_quad_open
.ends swale_quad

* the same with the sense pins open, for the common-mode loop bench
.subckt swale_quad_open avdd avss dvdd inp inn vref outp outn sense_p sense_n
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 round short reset strobe decision ready

* calibration logic into the analog
xbuf_trim0 trim0_buf trim0 dvdd avss sg13g2_buf_1
xbuf_trim1 trim1_buf trim1 dvdd avss sg13g2_buf_1
xbuf_trim2 trim2_buf trim2 dvdd avss sg13g2_buf_1
xbuf_trim3 trim3_buf trim3 dvdd avss sg13g2_buf_1
xbuf_trim4 trim4_buf trim4 dvdd avss sg13g2_buf_1
xbuf_trim5 trim5_buf trim5 dvdd avss sg13g2_buf_1
xbuf_trim6 trim6_buf trim6 dvdd avss sg13g2_buf_1
xbuf_trim7 trim7_buf trim7 dvdd avss sg13g2_buf_1
xbuf_round round_buf round dvdd avss sg13g2_buf_1
xbuf_short short_buf short dvdd avss sg13g2_buf_1
xbuf_reset reset_buf reset dvdd avss sg13g2_buf_1
xbuf_strobe strobe_buf strobe dvdd avss sg13g2_buf_1

xup_trim0 trim0_buf code0 dvdd avdd avss level_up
xup_trim1 trim1_buf code1 dvdd avdd avss level_up
xup_trim2 trim2_buf code2 dvdd avdd avss level_up
xup_trim3 trim3_buf code3 dvdd avdd avss level_up
xup_trim4 trim4_buf code4 dvdd avdd avss level_up
xup_trim5 trim5_buf code5 dvdd avdd avss level_up
xup_trim6 trim6_buf code6 dvdd avdd avss level_up
xup_trim7 trim7_buf code7 dvdd avdd avss level_up
xup_round round_buf round_hv dvdd avdd avss level_up
xup_short short_buf short_hv dvdd avdd avss level_up
xup_reset reset_buf reset_hv dvdd avdd avss level_up
xup_strobe strobe_buf strobe_hv dvdd avdd avss level_up

* amplifier
xswitches inp inn bp bn outp outn short_hv reset_hv avdd avss cal_switches
xcore bp bn outp outn sense_p sense_n vref fp fn ibias_fc ibias_cm avdd avss ota_core
xdac fp fn code0 code1 code2 code3 code4 code5 code6 code7 round_hv ibias_dac avdd avss trim_dac
xref avdd avss vref ibias_fc ibias_cm ibias_dac ready_hv ptat_reference
xcomp outp outn strobe_hv decision_hv avdd avss comparator

* analog back to the logic
xdown_decision decision_hv decision dvdd avss level_down
xdown_ready ready_hv ready dvdd avss level_down

* estimated wire between blocks
xwire_outp outp avss cparasitic c=20f
xwire_outn outn avss cparasitic c=20f
xwire_vref vref avss cparasitic c=15f
xwire_ibias_fc ibias_fc avss cparasitic c=15f
xwire_ibias_cm ibias_cm avss cparasitic c=15f
xwire_ibias_dac ibias_dac avss cparasitic c=15f

.ends swale_quad_open
