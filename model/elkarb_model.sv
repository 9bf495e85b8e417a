// elkarb real-number model

`timescale 1ns/1ps

module elkarb_model (
    input  logic        launch,
    input  logic        en,
    input  logic        cal,
    input  logic [15:0] c,
    input  logic [3:0]  t,
    output logic        resp,
    output logic        resp_n
);

    // Instance parameters, times in ps unless the name says ns
    real d0;              // launch difference t_B - t_A at the launch driver's rail inverter inputs (ba, bb)
    real delta0 [0:15];   // stage k's difference with its challenge bit low
    real delta1 [0:15];   // and with it high (rails crossed)
    real d_tail;          // stage 16's inverter, after the last crossing, where the model cuts at the inverter inputs
    real d_cal;           // calmux difference, chain mode minus calibration mode
    real offset;          // skew at the arbiter inputs where the bit flips, seen through the calibration path at code 0
    real lsb_a;           // trim step with rail A loaded (t[3] high)
    real lsb_b;           // trim step with rail B loaded (t[3] low)
    real noise;           // rms timing noise of one evaluation
    real window;          // the arbiter stays undecided while |skew - offset| is below this
    real chain_ns;        // launch to arbiter inputs, chain mode
    real cal_ns;          // launch to arbiter inputs, calibration mode
    real settle_ns;       // arbiter decision after its later input
    integer seed;

    integer violations;   // protocol violations seen since time 0
    integer evaluations;

    // Set typical figures
    initial begin
        d0 = 0.0;
        for (int k = 0; k < 16; k++) begin
            delta0[k] = 0.0;
            delta1[k] = 0.0;
        end
        d_tail    = 0.0;
        d_cal     = 0.0;
        offset    = 0.0;
        lsb_a     = 0.45;
        lsb_b     = 0.45;
        noise     = 0.0;
        window    = 0.0;
        chain_ns  = 3.0;
        cal_ns    = 0.4;
        settle_ns = 0.3;
        seed      = 1;
        violations  = 0;
        evaluations = 0;
    end

    // Chain race at xa and xb, D = s_0 d0 + sum over k of s_k delta_k(c_k) + d_tail
    // s_k is -1 to the power of the crossing stages after stage k, and s_0 the sign over all 16.
    function automatic real race(input logic [15:0] challenge);
        real sum;
        real sign;
        sum  = 0.0;
        sign = 1.0;
        for (int k = 15; k >= 0; k--) begin
            sum = sum + sign * (challenge[k] ? delta1[k] : delta0[k]);
            if (challenge[k])
                sign = -sign;
        end
        return sum + sign * d0 + d_tail;
    endfunction

    // Skew that the trim code adds to t_B - t_A: loading rail A delays A
    function automatic real trim(input logic [3:0] code);
        return code[3] ? -lsb_a * code[2:0] : lsb_b * code[2:0];
    endfunction

    // Skew at the arbiter inputs, against the flip point offset
    function automatic real skew(input logic calibrating, input logic [15:0] challenge,
                                 input logic [3:0] code);
        return calibrating ? trim(code) : race(challenge) + d_cal + trim(code);
    endfunction

    // Bit of one noiseless evaluation: high when rail A wins
    function automatic logic bit_of(input logic [15:0] challenge, input logic [3:0] code);
        return skew(1'b0, challenge, code) > offset;
    endfunction

    // Draw one Gaussian timing error
    function automatic real jitter();
        return noise * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Read "name value" lines into the parameters
    task automatic load(input string path);
        integer handle;
        integer count;
        string  name;
        real    value;
        integer index;
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("model: FAILED cannot open %s", path);
            $fatal(1);
        end
        while (!$feof(handle)) begin
            count = $fscanf(handle, "%s %f\n", name, value);
            if (count != 2) begin
                if ($feof(handle))
                    break;
                $display("model: FAILED unreadable line in %s", path);
                $fatal(1);
            end
            // Compare names with ==, because Icarus 13 fails a case statement on a string
            if ($sscanf(name, "delta0_%d", index) == 1)
                delta0[index] = value;
            else if ($sscanf(name, "delta1_%d", index) == 1)
                delta1[index] = value;
            else if (name == "d0")        d0 = value;
            else if (name == "d_tail")    d_tail = value;
            else if (name == "d_cal")     d_cal = value;
            else if (name == "offset")    offset = value;
            else if (name == "lsb_a")     lsb_a = value;
            else if (name == "lsb_b")     lsb_b = value;
            else if (name == "noise")     noise = value;
            else if (name == "window")    window = value;
            else if (name == "chain_ns")  chain_ns = value;
            else if (name == "cal_ns")    cal_ns = value;
            else if (name == "settle_ns") settle_ns = value;
            else begin
                $display("model: FAILED unknown parameter %s in %s", name, path);
                $fatal(1);
            end
        end
        $fclose(handle);
    endtask

    // Report a broken query protocol
    task automatic violation(input string what);
        violations++;
        $display("model: protocol violation at %0t ns: %s", $realtime, what);
    endtask

    // Arbiter and output buffer
    // The racing edge reaches the arbiter a fixed time after launch rises. Both outputs
    // stay low while en is low or the skew lies inside the undecided window.
    real    flight_ns;
    real    launched_at;
    real    falling_at;
    logic   in_flight;
    logic   held_cal;
    logic [15:0] held_c;
    logic [3:0]  held_t;
    event   arrive;

    initial begin
        resp        = 1'b0;
        resp_n      = 1'b0;
        in_flight   = 1'b0;
        launched_at = -1.0e9;
        falling_at  = -1.0e9;
    end

    always @(posedge launch) begin
        launched_at = $realtime;
        held_cal    = cal;
        held_c      = c;
        held_t      = t;
        flight_ns   = cal ? cal_ns : chain_ns;
        in_flight   = 1'b1;
        evaluations++;
        #(flight_ns) -> arrive;
    end

    always @(negedge launch) begin
        falling_at = $realtime;
        in_flight  = 1'b1;
        #(cal ? cal_ns : chain_ns) in_flight = 1'b0;
    end

    always @(arrive) begin : decide
        real margin;
        if (!en)
            violation("en low when the racing edge reached the arbiter");
        margin = skew(held_cal, held_c, held_t) + jitter() - offset;
        #(settle_ns);
        in_flight = 1'b0;
        if (en && launch) begin
            if (margin > window) begin
                resp   = 1'b1;
                resp_n = 1'b0;
            end else if (margin < -window) begin
                resp   = 1'b0;
                resp_n = 1'b1;
            end
        end
    end

    // Idle the arbiter when en falls
    always @(negedge en) begin
        if (in_flight && $realtime - launched_at < flight_ns + settle_ns)
            violation("en fell before the arbiter had decided");
        resp   = 1'b0;
        resp_n = 1'b0;
    end

    // Check that the controls move only while no edge is in flight
    always @(c or t or cal) begin
        if (in_flight)
            violation("challenge, trim or cal changed while an edge was racing");
    end

endmodule
