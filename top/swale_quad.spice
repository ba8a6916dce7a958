* swale_quad top level

.subckt swale_quad avdd avss dvdd inp inn vref outp outn
+ trim0 trim1 trim2 trim3 trim4 trim5 round short reset strobe decision ready

* calibration logic into the analog
xbuf_trim0 trim0_buf trim0 dvdd avss sg13g2_buf_1
xbuf_trim1 trim1_buf trim1 dvdd avss sg13g2_buf_1
xbuf_trim2 trim2_buf trim2 dvdd avss sg13g2_buf_1
xbuf_trim3 trim3_buf trim3 dvdd avss sg13g2_buf_1
xbuf_trim4 trim4_buf trim4 dvdd avss sg13g2_buf_1
xbuf_trim5 trim5_buf trim5 dvdd avss sg13g2_buf_1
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
xup_round round_buf round_hv dvdd avdd avss level_up
xup_short short_buf short_hv dvdd avdd avss level_up
xup_reset reset_buf reset_hv dvdd avdd avss level_up
xup_strobe strobe_buf strobe_hv dvdd avdd avss level_up

* amplifier
xswitches inp inn bp bn outp outn short_hv reset_hv avdd avss cal_switches
xring bp bn cp cn e avss input_ring
xfold cp cn e fp fn outp outn cmc ibias_fc avdd avss bp bn folded_cascode
xcmfb outp outn vref cmc ibias_cm avdd avss cmfb
xdac fp fn code0 code1 code2 code3 code4 code5 round_hv ibias_dac avdd avss trim_dac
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

.ends swale_quad
