* GUSTR levels above the leaf cells

* Analog core, trim code as ports
.subckt gustr_core VIN VSS VOUT EN READY T0 T1 T2 T3 T4
xbias VIN VSS PD PB gustr_bias
xref VIN VSS FB N2 N2R PD PB gustr_ref_amp
xgain VIN VSS N2 N2R FBD FB N3 SS HOLD PD PB gustr_gain
xbuf VIN VSS N3 GATE PB gustr_buffer
xpass VIN GATE VOUT gustr_pass
xdiv VOUT FBD VSS T0 T1 T2 T3 T4 FB HOLD READY gustr_divider
xstart VIN VSS VOUT EN PD PB GATE READY SS FBD gustr_startup
.ends gustr_core

* Macro: core and trim register, the register powered from VOUT
.subckt gustr VIN VSS VOUT EN TRIM_D4 TRIM_D3 TRIM_D2 TRIM_D1 TRIM_D0 TRIM_LD READY
xcore VIN VSS VOUT EN READY T0 T1 T2 T3 T4 gustr_core
xreg VOUT VSS READY TRIM_LD TRIM_D4 TRIM_D3 TRIM_D2 TRIM_D1 TRIM_D0 T4 T3 T2 T1 T0 gustr_trim_reg
.ends gustr

.include build/rtl/gustr_trim_reg.spice
