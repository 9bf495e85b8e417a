// elkarb model report

`timescale 1ns/1ps

module elkarb_model_report;

    elkarb_model model (.launch(1'b0), .en(1'b0), .cal(1'b0), .c(16'h0000), .t(4'h0),
                        .resp(), .resp_n());

    // Fixed seeds, one per kind of draw
    integer instance_seed = 1;
    integer query_seed    = 2;
    integer drift_seed    = 3;
    integer noise_seed    = 4;
    integer residual_seed = 5;

    integer instances;
    integer queries;
    real    ratio;
    real    drift;
    string  params;
    string  terms;
    string  fixed;
    string  sweep;

    // Mean and sigma of every term that an instance draws
    real d0_mean, d0_sigma;
    real delta0_mean [0:15];
    real delta0_sigma [0:15];
    real delta1_mean [0:15];
    real delta1_sigma [0:15];
    real d_tail_mean, d_tail_sigma;
    real d_cal_mean, d_cal_sigma;

    // Sample figures
    real lsb;
    real mean0, sigma0, mean1, sigma1;

    // Bit margin of a noiseless evaluation at trim code 0, less its chain race: the model's skew()
    // less its offset, without racing the chain a second time
    real bias;

    logic [15:0] query [];
    logic [15:0] fixed_query [$];
    integer      fixed_ones [];
    integer      pattern [];
    real         partial [0:159];
    real         margin [];
    integer      ones_of_query [];
    real         race_sum [];
    real         race_square [];

    // Draw standard normal numbers for the instances and their drift
    function automatic real instance_normal();
        return $dist_normal(instance_seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real drift_normal();
        return $dist_normal(drift_seed, 0, 1000000) / 1.0e6;
    endfunction

    // Draw a residual arbiter offset uniform within half a trim step either side
    function automatic real residual();
        return 0.5 * lsb * $dist_uniform(residual_seed, -1000000, 1000000) / 1.0e6;
    endfunction

    // Sign pattern of a challenge in three groups of the products s_0 to s_16, six, six and five
    // of them, as offsets into the partial sums: bit t of a group is set where its product is -1
    function automatic integer pattern_of(input logic [15:0] challenge, input integer group);
        integer index;
        logic   negative;
        index = 0;
        negative = 1'b0;
        for (int m = 16; m >= 0; m--) begin
            if (negative && m >= 6 * group && m < 6 * group + 6)
                index += 1 << (m - 6 * group);
            if (m > 0 && challenge[m - 1])
                negative = !negative;
        end
        return 64 * group + index;
    endfunction

    // Partial sums of the race for every sign pattern of each group. The race is linear in the
    // products s_m, with the weight of s_m the mean of stage m's two differences plus half the
    // gap of stage m + 1's, so three table reads replace the 16-stage loop of race() for each of
    // the million evaluations.
    task automatic tabulate();
        real weight [0:16];
        real sum;
        weight[0] = model.d0;
        for (int m = 1; m <= 16; m++) begin
            weight[m] = (model.delta0[m - 1] + model.delta1[m - 1]) / 2.0;
            weight[m - 1] += (model.delta0[m - 1] - model.delta1[m - 1]) / 2.0;
        end
        weight[16] += model.d_tail;
        for (int group = 0; group < 3; group++)
            for (int index = 0; index < 64; index++) begin
                sum = 0.0;
                for (int t = 0; t < 6; t++)
                    if (6 * group + t <= 16)
                        sum += (index & (1 << t)) ? -weight[6 * group + t] : weight[6 * group + t];
                partial[64 * group + index] = sum;
            end
    endtask

    // Race of query j from the partial sums
    function automatic real fast_race(input integer j);
        return partial[pattern[3 * j]] + partial[pattern[3 * j + 1]] + partial[pattern[3 * j + 2]];
    endfunction

    // Mean and standard deviation of the 16 stage differences for one challenge bit
    task automatic stage_spread(input logic bit_high, output real mean, output real sigma);
        real sum;
        real square;
        real value;
        sum = 0.0;
        square = 0.0;
        for (int k = 0; k < 16; k++) begin
            value = bit_high ? model.delta1[k] : model.delta0[k];
            sum += value;
        end
        mean = sum / 16.0;
        for (int k = 0; k < 16; k++) begin
            value = (bit_high ? model.delta1[k] : model.delta0[k]) - mean;
            square += value * value;
        end
        sigma = $sqrt(square / 15.0);
    endtask

    // Read "name mean sigma" lines, one for each term an instance draws, each exactly once
    task automatic load_terms(input string path);
        integer handle;
        integer count;
        integer level;
        integer index;
        integer slot;
        integer seen [0:34];
        string  name;
        string  expected;
        real    mean;
        real    sigma;
        foreach (seen[k])
            seen[k] = 0;
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("model: FAILED cannot open %s", path);
            $fatal(1);
        end
        while (!$feof(handle)) begin
            count = $fscanf(handle, "%s %f %f\n", name, mean, sigma);
            if (count != 3) begin
                if (count <= 0 && $feof(handle))
                    break;
                $display("model: FAILED unreadable line in %s", path);
                $fatal(1);
            end
            if (mean != mean || sigma != sigma || !(sigma >= 0.0)) begin
                $display("model: FAILED term %s in %s has mean %f and sigma %f", name, path, mean, sigma);
                $fatal(1);
            end
            // Icarus reads 0_5 as one number with an underscore, so each level is matched alone
            level = -1;
            index = -1;
            if ($sscanf(name, "delta0_%d", index) == 1)
                level = 0;
            else if ($sscanf(name, "delta1_%d", index) == 1)
                level = 1;
            if (level >= 0) begin
                expected = $sformatf("delta%0d_%0d", level, index);
                if (name != expected || index < 0 || index > 15) begin
                    $display("model: FAILED unknown term %s in %s", name, path);
                    $fatal(1);
                end
                slot = 3 + 16 * level + index;
            end else if (name == "d0")
                slot = 0;
            else if (name == "d_tail")
                slot = 1;
            else if (name == "d_cal")
                slot = 2;
            else begin
                $display("model: FAILED unknown term %s in %s", name, path);
                $fatal(1);
            end
            if (seen[slot] == 1) begin
                $display("model: FAILED term %s appears twice in %s", name, path);
                $fatal(1);
            end
            seen[slot] = 1;
            if (slot >= 3) begin
                if (level == 0) begin
                    delta0_mean[index] = mean;
                    delta0_sigma[index] = sigma;
                end else begin
                    delta1_mean[index] = mean;
                    delta1_sigma[index] = sigma;
                end
            end else if (slot == 0) begin
                d0_mean = mean;
                d0_sigma = sigma;
            end else if (slot == 1) begin
                d_tail_mean = mean;
                d_tail_sigma = sigma;
            end else begin
                d_cal_mean = mean;
                d_cal_sigma = sigma;
            end
        end
        $fclose(handle);
        count = 0;
        foreach (seen[k])
            if (seen[k] == 1)
                count++;
        if (count != 35) begin
            $display("model: FAILED %s holds %0d of the 35 terms", path, count);
            $fatal(1);
        end
    endtask

    // Bits that differ between the stored margins and the same margins with timing noise
    function automatic integer noisy_flips(input real noise);
        integer flips;
        flips = 0;
        model.noise = noise;
        model.seed = noise_seed;
        for (int n = 0; n < instances * queries; n++)
            if ((margin[n] > 0.0) != (margin[n] + model.jitter() > 0.0))
                flips++;
        return flips;
    endfunction

    initial begin : report
        integer handle;
        integer count;
        logic [15:0] word;
        integer ones;
        integer drift_flips;
        real    old_margin;
        real    uniformity;
        real    uniformity_sum;
        real    uniformity_square;
        real    aliasing;
        real    aliasing_sum;
        real    aliasing_worst;
        real    spread_square;
        real    mean;
        real    spread;
        real    value;
        integer index;

        // Read the options
        if (!$value$plusargs("params=%s", params)) begin
            $display("model: FAILED no +params");
            $fatal(1);
        end
        if (!$value$plusargs("terms=%s", terms)) begin
            $display("model: FAILED no +terms");
            $fatal(1);
        end
        if (!$value$plusargs("instances=%d", instances)) instances = 1000;
        if (!$value$plusargs("queries=%d", queries)) queries = 1000;
        if (!$value$plusargs("ratio=%f", ratio)) ratio = 0.1;
        if (!$value$plusargs("drift=%f", drift)) drift = 0.05;
        if (instances < 2 || queries < 1) begin
            $display("model: FAILED needs at least 2 instances and 1 query");
            $fatal(1);
        end

        // Load the sample and the distributions
        model.load(params);
        load_terms(terms);
        lsb = (model.lsb_a + model.lsb_b) / 2.0;
        if (!(model.lsb_a > 0.0 && model.lsb_b > 0.0)) begin
            $display("model: FAILED trim steps %f and %f are not both positive", model.lsb_a, model.lsb_b);
            $fatal(1);
        end
        stage_spread(1'b0, mean0, sigma0);
        stage_spread(1'b1, mean1, sigma1);

        // Print the sample's own races for the fixed challenges
        if ($value$plusargs("challenges=%s", fixed)) begin
            handle = $fopen(fixed, "r");
            if (handle == 0) begin
                $display("model: FAILED cannot open %s", fixed);
                $fatal(1);
            end
            index = 0;
            while ($fscanf(handle, "%h\n", word) == 1) begin
                $display("model%0d_ps = %.4f", index, model.race(word));
                fixed_query.push_back(word);
                index++;
            end
            $fclose(handle);
        end
        fixed_ones = new[fixed_query.size()];
        foreach (fixed_ones[k])
            fixed_ones[k] = 0;

        // Draw the queries
        query = new[queries];
        pattern = new[3 * queries];
        for (int j = 0; j < queries; j++) begin
            query[j] = $random(query_seed);
            for (int group = 0; group < 3; group++)
                pattern[3 * j + group] = pattern_of(query[j], group);
        end

        // Draw every term of each instance from its own distribution, evaluate the instance
        // noiseless, then with its stage differences drifted
        margin = new[instances * queries];
        ones_of_query = new[queries];
        race_sum = new[queries];
        race_square = new[queries];
        for (int j = 0; j < queries; j++) begin
            ones_of_query[j] = 0;
            race_sum[j] = 0.0;
            race_square[j] = 0.0;
        end
        uniformity_sum = 0.0;
        uniformity_square = 0.0;
        drift_flips = 0;
        for (int i = 0; i < instances; i++) begin
            model.d0 = d0_mean + d0_sigma * instance_normal();
            for (int k = 0; k < 16; k++) begin
                model.delta0[k] = delta0_mean[k] + delta0_sigma[k] * instance_normal();
                model.delta1[k] = delta1_mean[k] + delta1_sigma[k] * instance_normal();
            end
            model.d_tail = d_tail_mean + d_tail_sigma * instance_normal();
            model.d_cal = d_cal_mean + d_cal_sigma * instance_normal();
            model.offset = residual();
            bias = model.d_cal + model.trim(4'h0) - model.offset;
            tabulate();
            if (!(fast_race(0) - model.race(query[0]) < 1.0e-9 && model.race(query[0]) - fast_race(0) < 1.0e-9)) begin
                $display("model: FAILED tabulated race %f and race() %f disagree on instance %0d",
                         fast_race(0), model.race(query[0]), i);
                $fatal(1);
            end
            // Read the partial sums in place, because a function call costs Icarus as much
            // as the sum itself over the million evaluations
            ones = 0;
            for (int j = 0; j < queries; j++) begin
                value = partial[pattern[3 * j]] + partial[pattern[3 * j + 1]] + partial[pattern[3 * j + 2]];
                race_sum[j] += value;
                race_square[j] += value * value;
                margin[i * queries + j] = value + bias;
                if (margin[i * queries + j] > 0.0) begin
                    ones++;
                    ones_of_query[j]++;
                end
            end
            if ((margin[i * queries] > 0.0) != model.bit_of(query[0], 4'h0)) begin
                $display("model: FAILED margin and bit_of disagree on instance %0d", i);
                $fatal(1);
            end
            foreach (fixed_ones[k])
                if (model.bit_of(fixed_query[k], 4'h0))
                    fixed_ones[k]++;
            uniformity = 100.0 * ones / queries;
            uniformity_sum += uniformity;
            uniformity_square += uniformity * uniformity;

            // Drift each stage difference by its own Gaussian ratio
            for (int k = 0; k < 16; k++) begin
                model.delta0[k] = model.delta0[k] * (1.0 + drift * drift_normal());
                model.delta1[k] = model.delta1[k] * (1.0 + drift * drift_normal());
            end
            tabulate();
            for (int j = 0; j < queries; j++) begin
                old_margin = margin[i * queries + j];
                value = partial[pattern[3 * j]] + partial[pattern[3 * j + 1]] + partial[pattern[3 * j + 2]];
                if ((old_margin > 0.0) != (value + bias > 0.0))
                    drift_flips++;
            end
        end

        // Uniformity over instances, aliasing over queries
        uniformity = uniformity_sum / instances;
        aliasing_sum = 0.0;
        aliasing_worst = 0.0;
        spread_square = 0.0;
        for (int j = 0; j < queries; j++) begin
            aliasing = 100.0 * ones_of_query[j] / instances;
            aliasing_sum += aliasing;
            if ((aliasing - 50.0 > aliasing_worst) || (50.0 - aliasing > aliasing_worst))
                aliasing_worst = aliasing > 50.0 ? aliasing - 50.0 : 50.0 - aliasing;
            mean = race_sum[j] / instances;
            spread_square += (race_square[j] - instances * mean * mean) / (instances - 1);
        end
        spread = $sqrt(spread_square / queries);

        // Report
        $display("instances = %0d", instances);
        $display("queries = %0d", queries);
        $display("delta0_mean_ps = %.4f", mean0);
        $display("delta0_sigma_ps = %.4f", sigma0);
        $display("delta1_mean_ps = %.4f", mean1);
        $display("delta1_sigma_ps = %.4f", sigma1);
        $display("lsb_ps = %.4f", lsb);
        $display("spread_ps = %.4f", spread);
        $display("uniformity_pct = %.4f", uniformity);
        $display("uniformity_sigma_pct = %.4f",
                 $sqrt((uniformity_square - instances * uniformity * uniformity) / (instances - 1)));
        $display("aliasing_mean_pct = %.4f", aliasing_sum / queries);
        $display("aliasing_worst_pct = %.4f", aliasing_worst);
        $display("noise_ratio = %.4f", ratio);
        $display("noise_ps = %.4f", ratio * spread);
        $display("ber_pct = %.4f", 100.0 * noisy_flips(ratio * spread) / (instances * queries));
        $display("drift_ratio = %.4f", drift);
        $display("drift_flips_pct = %.4f", 100.0 * drift_flips / (instances * queries));
        foreach (fixed_ones[k])
            $display("aliasing%0d_pct = %.4f", k, 100.0 * fixed_ones[k] / instances);

        // Sweep the ratio of noise to spread
        if ($value$plusargs("sweep=%s", sweep)) begin
            handle = $fopen(sweep, "r");
            if (handle == 0) begin
                $display("model: FAILED cannot open %s", sweep);
                $fatal(1);
            end
            while ($fscanf(handle, "%f\n", value) == 1)
                $display("sweep %.4f %.4f", value, 100.0 * noisy_flips(value * spread) / (instances * queries));
            $fclose(handle);
        end
        $finish;
    end

endmodule
