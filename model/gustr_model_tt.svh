// Generated at tt by benches/model.tcl (signoff sim signoff/gustr.toml model --corner tt), commit 0aa5af9

// Tap voltage held by the loop, gustr_core at code 16, 3.3 V, 1 mA, DC sweep -40 to 125 C in 15 C steps
// Residual of the fit 1.59e-05 V
localparam real VFB_ZERO_KELVIN = 4.827238105047e-01;  // V, threshold difference at 0 K
localparam real VFB_KT_FACTOR = 6.437263111155e-01;  // times kT/q
localparam real VFB_CURVE2 = -7.952567120747e-07;  // V/K^2 about 27 C
localparam real VFB_CURVE3 = 7.915188248267e-09;  // V/K^3
localparam real VFB_CURVE4 = 1.157860442521e-11;  // V/K^4
localparam real VFB_CURVE5 = -3.398755677329e-13;  // V/K^5
localparam real VFB_LEAKAGE = 2.856992934342e-04;  // V at 125 C
localparam real LEAKAGE_GAP = 1.120000000000e+00;  // eV, activation energy of junction leakage, fixed in the fits

// Divider ratio FBD/VOUT, gustr_divider alone with VOUT at 1.8 V, DC sweep -40 to 125 C in 5 C steps
// Largest relative residual of the fits 2.16e-06

// Ratio at 27 C without leakage
function automatic real divider_ratio_27(input logic [4:0] code);
  case (code)
    5'd0: return 2.899232992990e-01;
    5'd1: return 2.891013112133e-01;
    5'd2: return 2.882582499288e-01;
    5'd3: return 2.874323824042e-01;
    5'd4: return 2.865657800901e-01;
    5'd5: return 2.857359803530e-01;
    5'd6: return 2.848848914903e-01;
    5'd7: return 2.840511558181e-01;
    5'd8: return 2.831564017264e-01;
    5'd9: return 2.823186436095e-01;
    5'd10: return 2.814593858244e-01;
    5'd11: return 2.806176397674e-01;
    5'd12: return 2.797343487150e-01;
    5'd13: return 2.788885383308e-01;
    5'd14: return 2.780210224423e-01;
    5'd15: return 2.771711737578e-01;
    5'd16: return 2.764099824823e-01;
    5'd17: return 2.756114076968e-01;
    5'd18: return 2.747924490649e-01;
    5'd19: return 2.739902809806e-01;
    5'd20: return 2.731486366494e-01;
    5'd21: return 2.723428255265e-01;
    5'd22: return 2.715164376231e-01;
    5'd23: return 2.707069842797e-01;
    5'd24: return 2.698383874691e-01;
    5'd25: return 2.690252152209e-01;
    5'd26: return 2.681912697597e-01;
    5'd27: return 2.673744051779e-01;
    5'd28: return 2.665173240935e-01;
    5'd29: return 2.656967158550e-01;
    5'd30: return 2.648551359093e-01;
    5'd31: return 2.640307846043e-01;
    default: return 0.0;
  endcase
endfunction

// Linear temperature coefficient, 1/K
function automatic real divider_tc1(input logic [4:0] code);
  case (code)
    5'd0: return -6.828691154519e-06;
    5'd1: return -6.393857834711e-06;
    5'd2: return -6.090262946805e-06;
    5'd3: return -5.647164277878e-06;
    5'd4: return -5.478063691458e-06;
    5'd5: return -5.026764233200e-06;
    5'd6: return -4.709451759150e-06;
    5'd7: return -4.249531329816e-06;
    5'd8: return -4.215683601458e-06;
    5'd9: return -3.747779530107e-06;
    5'd10: return -3.416136130804e-06;
    5'd11: return -2.939129673228e-06;
    5'd12: return -2.747213393965e-06;
    5'd13: return -2.260977258523e-06;
    5'd14: return -1.914113672342e-06;
    5'd15: return -1.418897179845e-06;
    5'd16: return -1.601918099047e-06;
    5'd17: return -1.152739372605e-06;
    5'd18: return -8.370933044187e-07;
    5'd19: return -3.795032464255e-07;
    5'd20: return -2.008005422538e-07;
    5'd21: return 2.649583384824e-07;
    5'd22: return 5.946389848961e-07;
    5'd23: return 1.069229373557e-06;
    5'd24: return 1.110256207882e-06;
    5'd25: return 1.592996571575e-06;
    5'd26: return 1.937011225513e-06;
    5'd27: return 2.429037100172e-06;
    5'd28: return 2.630965026575e-06;
    5'd29: return 3.132028083507e-06;
    5'd30: return 3.491659824006e-06;
    5'd31: return 4.002488779194e-06;
    default: return 0.0;
  endcase
endfunction

// Quadratic temperature coefficient, 1/K^2
function automatic real divider_tc2(input logic [4:0] code);
  case (code)
    5'd0: return -1.296306433018e-08;
    5'd1: return -1.270455728691e-08;
    5'd2: return -1.213872359029e-08;
    5'd3: return -1.187461603328e-08;
    5'd4: return -1.098935122204e-08;
    5'd5: return -1.071851689877e-08;
    5'd6: return -1.013002334540e-08;
    5'd7: return -9.853919998014e-09;
    5'd8: return -8.614794653817e-09;
    5'd9: return -8.323907543680e-09;
    5'd10: return -7.709089502819e-09;
    5'd11: return -7.415142143315e-09;
    5'd12: return -6.462724127472e-09;
    5'd13: return -6.146984227299e-09;
    5'd14: return -5.504647949890e-09;
    5'd15: return -5.184950822912e-09;
    5'd16: return -3.560131103026e-09;
    5'd17: return -3.284035816431e-09;
    5'd18: return -2.695958617784e-09;
    5'd19: return -2.412920989633e-09;
    5'd20: return -1.497148915513e-09;
    5'd21: return -1.205008967011e-09;
    5'd22: return -5.938300472220e-10;
    5'd23: return -2.944888286437e-10;
    5'd24: return 9.775990136069e-10;
    5'd25: return 1.289598917912e-09;
    5'd26: return 1.928258040694e-09;
    5'd27: return 2.248156304783e-09;
    5'd28: return 3.230496076905e-09;
    5'd29: return 3.560597370752e-09;
    5'd30: return 4.224993955161e-09;
    5'd31: return 4.563316366139e-09;
    default: return 0.0;
  endcase
endfunction

// Ratio lost to junction leakage at 125 C
function automatic real divider_leakage(input logic [4:0] code);
  case (code)
    5'd0: return -2.919588469644e-05;
    5'd1: return -2.909340093704e-05;
    5'd2: return -2.903755701803e-05;
    5'd3: return -2.896878701720e-05;
    5'd4: return -2.899928649035e-05;
    5'd5: return -2.893401096710e-05;
    5'd6: return -2.891448649064e-05;
    5'd7: return -2.888406643395e-05;
    5'd8: return -2.918107616541e-05;
    5'd9: return -2.908285750653e-05;
    5'd10: return -2.904155568789e-05;
    5'd11: return -2.897263658398e-05;
    5'd12: return -2.902460763046e-05;
    5'd13: return -2.899073474757e-05;
    5'd14: return -2.900061405091e-05;
    5'd15: return -2.899358663756e-05;
    5'd16: return -3.107626128331e-05;
    5'd17: return -3.096321969010e-05;
    5'd18: return -3.089553607192e-05;
    5'd19: return -3.081991591388e-05;
    5'd20: return -3.084116750979e-05;
    5'd21: return -3.076663387269e-05;
    5'd22: return -3.074193448579e-05;
    5'd23: return -3.071114560720e-05;
    5'd24: return -3.098665735726e-05;
    5'd25: return -3.088677823857e-05;
    5'd26: return -3.083455853174e-05;
    5'd27: return -3.077487790000e-05;
    5'd28: return -3.081611039224e-05;
    5'd29: return -3.076005379902e-05;
    5'd30: return -3.075670756033e-05;
    5'd31: return -3.074805165353e-05;
    default: return 0.0;
  endcase
endfunction

// Line and load, gustr_core at code 16: 3.0 and 3.6 V at 1 and 20 mA, 0.1, 1 and 20 mA at 3.3 V
localparam real LINE_COLD = 1.119690533333e-02;  // V/V at 1 mA, -40 C
localparam real LINE_ROOM = 5.912921500000e-03;  // V/V at 1 mA, 27 C
localparam real LINE_HOT = 7.506091666668e-04;  // V/V at 1 mA, 125 C
localparam real LINE_HEAVY_COLD = 1.418647100000e-02;  // V/V at 20 mA, -40 C
localparam real LINE_HEAVY_ROOM = 8.353254333333e-03;  // V/V at 20 mA, 27 C
localparam real LINE_HEAVY_HOT = 3.476498333334e-03;  // V/V at 20 mA, 125 C
localparam real ROUT_LIGHT_COLD = 6.125566444444e+00;  // ohm from 0.1 to 1 mA, -40 C
localparam real ROUT_LIGHT_ROOM = 6.741981111111e+00;  // ohm from 0.1 to 1 mA, 27 C
localparam real ROUT_LIGHT_HOT = 8.448311777778e+00;  // ohm from 0.1 to 1 mA, 125 C
localparam real ROUT_HEAVY_COLD = 8.083690368421e-01;  // ohm from 1 to 20 mA, -40 C
localparam real ROUT_HEAVY_ROOM = 8.449679894737e-01;  // ohm from 1 to 20 mA, 27 C
localparam real ROUT_HEAVY_HOT = 9.570017947368e-01;  // ohm from 1 to 20 mA, 125 C

// Dropout, gustr_core at code 16, 20 mA, VIN from 3.3 V down at 5 V/ms to where VOUT has fallen 50 mV
localparam real DROPOUT_COLD = 5.158098406648e+01;  // ohm, (VIN - VOUT)/IIN at -40 C
localparam real DROPOUT_ROOM = 3.920477776886e+01;  // ohm, (VIN - VOUT)/IIN at 27 C
localparam real DROPOUT_HOT = 2.520412957315e+01;  // ohm, (VIN - VOUT)/IIN at 125 C

// Brown-out, gustr_core at 27 C, 90 ohm load, VIN from 3.3 V to 1 V and back at 5.75 V/ms
localparam real VIN_READY_FALL = 1.985216000000e+00;  // V, READY falls
localparam real VIN_READY_RISE = 2.538101000000e+00;  // V, READY rises again

// Start-up, gustr_core at 27 C and 3.3 V, EN rising, 1.8 kohm load, code 16
localparam real T_DEAD = 6.387147008421e-05;  // s from EN to the start of the output ramp
localparam real RAMP_RATE = 1.522911450942e+04;  // V/s
localparam real T_READY = 1.488183000000e-04;  // s from EN to READY
