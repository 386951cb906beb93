    // DUT
    logic       cal_done;
    logic [5:0] trim;
    logic [3:0] sel_a, sel_b, sel_c;
    logic       s_cath, s_cal, f_on, m_on, anod, m_cal, half, int_rst, bias_on, cal_on;

    controller dut (
        .clk(clk), .por_n(por_n), .en(en), .code(code), .rng(rng),
        .ph_cath(ph_cath), .ph_anod(ph_anod), .comp(comp),
        .cut_cath(cut_cath), .cut_anod(cut_anod),
        .cal_done(cal_done), .trim(trim), .sel_a(sel_a), .sel_b(sel_b), .sel_c(sel_c),
        .s_cath(s_cath), .s_cal(s_cal), .f_on(f_on), .m_on(m_on), .anod(anod),
        .m_cal(m_cal), .half(half), .int_rst(int_rst), .bias_on(bias_on), .cal_on(cal_on)
    );

    wire [41:0] outputs = {cal_done, trim, sel_a, sel_b, sel_c, s_cath, s_cal, f_on, m_on,
                           anod, m_cal, half, int_rst, bias_on, cal_on};
