// ------------------------------------------------------------------------------
// annexbias_model.va  behavioural model of the analog bias macro
// ------------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module annexbias_model(VDD, VSS, EN0, EN1, EN2, EN3, IOUT0, IOUT1, IOUT2, IOUT3,
                       REF_ON, DUM_ON, RUN, BG);

    inout  VDD, VSS, IOUT0, IOUT1, IOUT2, IOUT3;
    input  EN0, EN1, EN2, EN3, REF_ON, DUM_ON, RUN;
    output BG;
    electrical VDD, VSS, EN0, EN1, EN2, EN3, IOUT0, IOUT1, IOUT2, IOUT3;
    electrical REF_ON, DUM_ON, RUN, BG;

    // start-up sense, reference state, line (ND), comparator state
    electrical sense, reference, ng, flag;

    // ---- extracted parameters ------------------------------------------------

    (* units = "A"   *) parameter real iref    = 1.0e-6  from (0:inf);  // reference copy into the line
    (* units = "s"   *) parameter real t_start = 2.0e-6  from [0:inf);  // start-up dead time
    (* units = "s"   *) parameter real tau_ref = 0.2e-6  from (0:inf);  // reference rise
    (* units = "F"   *) parameter real c_ng    = 2.5e-12 from (0:inf);  // line at ND, zero to v_ng
    (* units = ""    *) parameter real n_ng    = 1.4     from [1:inf);  // slope factor of the line at ND
    (* units = "V"   *) parameter real v_ng    = 0.33    from (0:inf);  // ND at iref
    (* units = ""    *) parameter real k_out   = 1.0     from (0:inf);  // output over line current
    (* units = "V"   *) parameter real v_knee  = 0.15    from (0:inf);  // output compliance knee
    (* units = ""    *) parameter real f_bg    = 0.75    from (0:1);    // bias-good threshold over iref
    (* units = "s"   *) parameter real tau_bg  = 0.1e-6  from (0:inf);  // comparator delay
    (* units = "A"   *) parameter real i_sleep = 10e-9   from [0:inf);  // supply current asleep
    (* units = "A"   *) parameter real i_awake = 5.7e-6  from [0:inf);  // supply current awake, all channels on

    // ---- fixed shape parameters ----------------------------------------------

    (* units = "V"   *) parameter real w_logic = 0.02    from (0:inf);  // logic threshold width
    (* units = ""    *) parameter real w_start = 0.02    from (0:inf);  // start-up threshold width
    (* units = "s"   *) parameter real t_clear = 10e-9   from (0:inf);  // start-up clear asleep
    (* units = ""    *) parameter real w_bg    = 0.02    from (0:inf);  // comparator threshold width
    (* units = "Ohm" *) parameter real r_clamp = 10e3    from (0:inf);  // gate line clamp asleep
    (* units = "Ohm" *) parameter real r_drive = 10e3    from (0:inf);  // flag output resistance

    real supply, ref_on, dum_on, run, steer;
    real en0, en1, en2, en3, unsteered;
    real running, i_line, good;

    // logic level seen by a gate at half the supply
    analog function real high;
        input level, supply, width;
        real  level, supply, width;
        high = 0.5 * (1 + tanh((level - supply / 2) / width));
    endfunction

    // soft compliance of one sink
    analog function real compliance;
        input voltage, knee;
        real  voltage, knee;
        real  headroom;
        begin
            headroom   = max(voltage, 0) / knee;
            compliance = 1 - exp(-headroom * headroom);
        end
    endfunction

    analog begin

        // ---- control inputs --------------------------------------------------

        supply = V(VDD, VSS);
        ref_on = high(V(REF_ON, VSS), supply, w_logic);
        dum_on = high(V(DUM_ON, VSS), supply, w_logic);
        run    = high(V(RUN,    VSS), supply, w_logic);
        en0    = high(V(EN0,    VSS), supply, w_logic);
        en1    = high(V(EN1,    VSS), supply, w_logic);
        en2    = high(V(EN2,    VSS), supply, w_logic);
        en3    = high(V(EN3,    VSS), supply, w_logic);

        // ---- reference start-up ----------------------------------------------

        // The start-up sees zero current until its sense node reaches one after
        // t_start, then tau_ref dx/dt = running - x with the current iref x.
        I(sense, VSS) <+ t_start * ddt(V(sense, VSS)) - ref_on;
        I(sense, VSS) <+ (1 - ref_on) * V(sense, VSS) * t_start / t_clear;
        running = ref_on * 0.5 * (1 + tanh((V(sense, VSS) - 1) / w_start));

        I(reference, VSS) <+ V(reference, VSS) - running;
        I(reference, VSS) <+ tau_ref * ddt(V(reference, VSS));

        // ---- gate line -------------------------------------------------------

        // c_ng dV/dt = iref x - iref exp((V - v_ng) / (n Ut))
        i_line = iref * limexp((V(ng, VSS) - v_ng) / (n_ng * $vt));
        I(ng, VSS) <+ c_ng * ddt(V(ng, VSS));
        I(ng, VSS) <+ i_line - iref * V(reference, VSS);
        I(ng, VSS) <+ (1 - ref_on) * V(ng, VSS) / r_clamp;

        // ---- bias-good comparator --------------------------------------------

        // smooth threshold at f_bg of iref, delayed by tau_bg
        good = ref_on * 0.5 * (1 + tanh((i_line / iref - f_bg) / w_bg));
        I(flag, VSS) <+ V(flag, VSS) - good;
        I(flag, VSS) <+ tau_bg * ddt(V(flag, VSS));
        I(BG, VSS) <+ (V(BG, VSS) - supply * V(flag, VSS)) / r_drive;

        // ---- steered outputs -------------------------------------------------

        steer = k_out * i_line * run * dum_on;
        I(IOUT0, VSS) <+ steer * en0 * compliance(V(IOUT0, VSS), v_knee);
        I(IOUT1, VSS) <+ steer * en1 * compliance(V(IOUT1, VSS), v_knee);
        I(IOUT2, VSS) <+ steer * en2 * compliance(V(IOUT2, VSS), v_knee);
        I(IOUT3, VSS) <+ steer * en3 * compliance(V(IOUT3, VSS), v_knee);

        // ---- supply current --------------------------------------------------

        // i_awake is the whole macro's figure with every channel on, the
        // sequencer's cells included, because the d_cosim sequencer beside the
        // model draws nothing. A source that is not steered to its output runs
        // into the dummy diode, which draws its current from VDD.
        unsteered = 4 - run * dum_on * (en0 + en1 + en2 + en3);
        I(VDD, VSS) <+ ref_on * (i_awake + k_out * i_line * unsteered) + (1 - ref_on) * i_sleep;

    end

endmodule
