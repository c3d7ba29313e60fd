`timescale 1ns/1ps

module datapath_tb;

    localparam real FIRST_EDGE_NS = 123.0;  // t_0 + 75 ns
    localparam real PERIOD_NS = 100.0;
    localparam int  MAX_SAMPLES = 65536;
    localparam int  CODE_MAX = 8191;

    // MODEL
    logic [14:0] model_d1, model_d2, model_d3;
    integer      sample, b1, b2, b3;
    logic        done;

    bauvik_model model (.d1(model_d1), .d2(model_d2), .d3(model_d3), .sample(sample),
                        .b1(b1), .b2(b2), .b3(b3), .done(done));

    // Each flash output is unknown until its first code is put out (t_0 + 2, 52 and 102 ns).
    logic known1 = 1'b0, known2 = 1'b0, known3 = 1'b0;
    logic [14:0] d1, d2, d3;

    initial begin
        #50  known1 = 1'b1;
        #50  known2 = 1'b1;
        #50  known3 = 1'b1;
    end

    assign d1 = known1 ? model_d1 : 'x;
    assign d2 = known2 ? model_d2 : 'x;
    assign d3 = known3 ? model_d3 : 'x;

    // DATAPATH
    logic               clk = 1'b0;
    logic               rst_n = 1'b1;
    logic [15:1][17:0]  lut;
    logic signed [17:0] w2;
    logic [12:0]        code;
    logic               valid;

    bauvik_datapath dut (.clk(clk), .rst_n(rst_n), .d1(d1), .d2(d2), .d3(d3), .lut(lut), .w2(w2),
                         .code(code), .valid(valid));

    // COEFFICIENTS
    integer lut_value[0:15];
    integer w2_value;
    string  case_name = "unnamed";
    string  coefficient_file;

    task automatic read_coefficients();
        integer fd, got, value, entries, index;
        string  name, digits;
        fd = $fopen(coefficient_file, "r");
        if (fd == 0)
            $fatal(1, "datapath_tb: cannot open coefficient file %s", coefficient_file);
        entries = 0;
        lut_value[0] = 0;
        for (int k = 1; k <= 15; k++)
            lut_value[k] = 1 << 30;
        w2_value = 1 << 30;
        while (!$feof(fd)) begin
            got = $fscanf(fd, "%s %d", name, value);
            if (got <= 0)
                break;
            if (got != 2)
                $fatal(1, "datapath_tb: %s: garbled line at '%s'", coefficient_file, name);
            if (value < -131072 || value > 131071)
                $fatal(1, "datapath_tb: %s: %s = %0d does not fit Q12.6", coefficient_file, name, value);
            index = 0;
            if (name.len() > 3 && name.substr(0, 2) == "lut") begin
                digits = name.substr(3, name.len() - 1);
                index = digits.atoi();
            end
            if (name == "w2")
                w2_value = value;
            else if (index >= 1 && index <= 15 && name == $sformatf("lut%0d", index))
                lut_value[index] = value;
            else
                $fatal(1, "datapath_tb: %s: unknown entry %s", coefficient_file, name);
            entries++;
        end
        $fclose(fd);
        if (entries != 16 || w2_value == (1 << 30))
            $fatal(1, "datapath_tb: %s: needs w2 and lut1..lut15 once each, got %0d entries", coefficient_file, entries);
        for (int k = 1; k <= 15; k++)
            if (lut_value[k] == (1 << 30))
                $fatal(1, "datapath_tb: %s: lut%0d missing", coefficient_file, k);
        for (int k = 1; k <= 15; k++)
            lut[k] = lut_value[k][17:0];
        w2 = w2_value[17:0];
    endtask

    // REFERENCE
    // The same correction in real arithmetic, in quarters of a flash-3 LSB before saturation
    function automatic integer quarters(input integer count1, input integer count2, input integer count3);
        real y;
        y = lut_value[count1] / 64.0 + w2_value / 64.0 * count2 + count3;
        return $rtoi($floor(4.0 * y + 0.5));
    endfunction

    integer expected[0:MAX_SAMPLES-1];
    logic   recorded[0:MAX_SAMPLES-1];
    integer bubbles = 0, clipped = 0, saturated_low = 0, saturated_high = 0;

    function automatic logic is_thermometer(input logic [14:0] bits);
        for (int i = 1; i < 15; i++)
            if (bits[i] && !bits[i - 1])
                return 1'b0;
        return 1'b1;
    endfunction

    // The model's counts of sample n-1 stand still from t_n + 2 ns to t_(n+1) + 2 ns.
    always @(posedge clk) begin
        integer value;
        if (rst_n && known3 && !(is_thermometer(d1) && is_thermometer(d2) && is_thermometer(d3)))
            bubbles++;
        if (sample >= 0 && sample < MAX_SAMPLES && !recorded[sample]) begin
            value = quarters(b1, b2, b3);
            if (value < 0) begin
                saturated_low++;
                value = 0;
            end else if (value > CODE_MAX) begin
                saturated_high++;
                value = CODE_MAX;
            end
            if ((b1 == 15 && b2 == 15 && b3 == 15) || (b1 == 0 && b2 == 0 && b3 == 0))
                clipped++;
            expected[sample] = value;
            recorded[sample] = 1'b1;
        end
    end

    // CLOCK AND RESET
    real reset_at = -1.0, reset_for = 0.0;
    integer samples = 4096;

    initial begin
        #(FIRST_EDGE_NS - PERIOD_NS);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    // Power-up reset is released at 110 ns, between the edges at 23 and 123 ns, while flash 3
    // is still unknown.
    initial begin
        #5  rst_n = 1'b0;
        #105 rst_n = 1'b1;
    end

    initial begin
        #1;
        if (reset_at > 0.0) begin
            #(reset_at - 1.0) rst_n = 1'b0;
            #(reset_for) rst_n = 1'b1;
        end
    end

    // CHECKS
    // first_capture is the edge index of the first capture since the last reset, -1 in reset.
    integer edge_index = -2, first_capture = -1;
    integer compared = 0, mismatches = 0, unknown_outputs = 0, reset_errors = 0;
    integer code_min = CODE_MAX, code_max = 0;
    logic   expect_valid;

    always @(posedge clk) begin
        edge_index++;
        if (!rst_n)
            first_capture = -1;
        else if (first_capture < 0)
            first_capture = edge_index;
    end

    always @(negedge rst_n) first_capture = -1;

    always @(negedge clk) begin
        integer n;
        n = edge_index - 2;

        for (int i = 0; i < 13; i++)
            if (code[i] !== 1'b0 && code[i] !== 1'b1)
                unknown_outputs++;
        if (valid !== 1'b0 && valid !== 1'b1)
            unknown_outputs++;

        if (!rst_n) begin
            if (code !== '0 || valid !== 1'b0)
                reset_errors++;
        end else if (n < samples) begin
            expect_valid = first_capture >= 0 && n >= first_capture && n >= 0;
            if (valid !== expect_valid) begin
                mismatches++;
                if (mismatches <= 10)
                    $display("datapath_tb: sample %0d: valid %b, expected %b", n, valid, expect_valid);
            end else if (expect_valid) begin
                compared++;
                if (code < code_min) code_min = code;
                if (code > code_max) code_max = code;
                if (!recorded[n] || code !== expected[n][12:0]) begin
                    mismatches++;
                    if (mismatches <= 10)
                        $display("datapath_tb: sample %0d: code %0d, expected %0d",
                                 n, code, recorded[n] ? expected[n] : -1);
                end
            end
        end

        if (n >= samples - 1) begin
            if (done !== 1'b1)
                $fatal(1, "datapath_tb: model not done after sample %0d", n);
            $display("datapath_tb: case %s", case_name);
            $display("compared = %0d", compared);
            $display("mismatches = %0d", mismatches + reset_errors);
            $display("reset_errors = %0d", reset_errors);
            $display("unknown_outputs = %0d", unknown_outputs);
            $display("code_min = %0d", code_min);
            $display("code_max = %0d", code_max);
            $display("bubbles = %0d", bubbles);
            $display("clipped = %0d", clipped);
            $display("saturated_low = %0d", saturated_low);
            $display("saturated_high = %0d", saturated_high);
            $finish;
        end
    end

    // SETUP
    initial begin
        for (int n = 0; n < MAX_SAMPLES; n++)
            recorded[n] = 1'b0;
        void'($value$plusargs("case=%s", case_name));
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("reset_at=%f", reset_at));
        void'($value$plusargs("reset_for=%f", reset_for));
        if (!$value$plusargs("coefficients=%s", coefficient_file))
            $fatal(1, "datapath_tb: +coefficients=FILE is required");
        if (samples < 1 || samples > MAX_SAMPLES)
            $fatal(1, "datapath_tb: %0d samples, the bench holds 1 to %0d", samples, MAX_SAMPLES);
        read_coefficients();
    end

endmodule
