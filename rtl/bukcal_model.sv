`timescale 1ns/1ps

// Behavioural model of the macro, a 16 x 16 array of cells read through eight sense amplifiers
// whose flip points the trim codes move. Each read or calibration fire compares an amplifier's
// data-line split, plus noise, with its flip point, and dout takes the decision after the
// clock-to-fire and fire-to-dout delays. The corner's figures come from the text file that the
// plusarg +bukcal_params names, and each instance holds its own amplifier offsets and cell currents.

module bukcal_model (
    input  logic        clk,
    input  logic        cen,
    input  logic        we,
    input  logic        cal,
    input  logic [4:0]  addr,
    input  logic [7:0]  din,
    input  logic [39:0] trim,
    output logic [7:0]  dout
);

    localparam int ROWS = 16;
    localparam int COLUMNS = 16;
    localparam int BITS = 8;
    localparam int CODES = 32;
    localparam int LINE_CHARACTERS = 1024;
    localparam logic [63:0] GOLDEN_GAMMA = 64'h9e37_79b9_7f4a_7c15;

    // Parameters of the corner
    string corner;
    real   vdd_v;
    real   offset_code_mv [CODES];
    real   calibration_shift_mv;
    real   offset_mean_mv;
    real   offset_sigma_mv;
    real   nominal_cell_current_ua;
    real   cell_current_sigma_ua;
    real   split_per_ua_mv;
    real   noise_mv;
    real   clock_to_fire_ns;
    real   fire_to_dout_rise_ns;
    real   fire_to_dout_fall_ns;
    bit    parameters_loaded = 1'b0;

    // Mismatch of this instance
    real amplifier_offset_mv [BITS];
    real cell_current_ua [ROWS][COLUMNS];

    logic cells [ROWS][COLUMNS];
    logic [63:0] noise_state;
    logic [63:0] mismatch_state;

    logic       latched_cen, latched_we, latched_cal;
    logic [4:0] latched_addr;
    logic [7:0] latched_din;
    logic       writing, reading, firing;

    initial dout = 'x;

    // Seeded normal draws
    //
    // splitmix64 steps the state, and Box-Muller turns two uniform draws in (0, 1] into one normal
    // draw. $dist_normal would do, but it returns integers.
    task automatic uniform(inout logic [63:0] state, output real value);
        logic [63:0] mixed;
        state = state + GOLDEN_GAMMA;
        mixed = state;
        mixed = (mixed ^ (mixed >> 30)) * 64'hbf58_476d_1ce4_e5b9;
        mixed = (mixed ^ (mixed >> 27)) * 64'h94d0_49bb_1331_11eb;
        mixed = mixed ^ (mixed >> 31);
        value = (real'(mixed >> 11) + 1.0) / 9007199254740992.0;
    endtask

    task automatic standard_normal(inout logic [63:0] state, output real value);
        real radius_draw, angle_draw;
        uniform(state, radius_draw);
        uniform(state, angle_draw);
        value = $sqrt(-2.0 * $ln(radius_draw)) * $cos(2.0 * 3.14159265358979 * angle_draw);
    endtask

    // Mismatch and noise settings
    task automatic set_amplifier_offset(input int bit_index, input real offset);
        wait (parameters_loaded);
        amplifier_offset_mv[bit_index] = offset;
    endtask

    task automatic set_cell_current(input int row, input int column, input real current);
        wait (parameters_loaded);
        cell_current_ua[row][column] = current;
    endtask

    task automatic draw(input logic [63:0] seed);
        real normal;
        wait (parameters_loaded);
        mismatch_state = seed;
        for (int b = 0; b < BITS; b++) begin
            standard_normal(mismatch_state, normal);
            amplifier_offset_mv[b] = offset_mean_mv - offset_code_mv[16] + offset_sigma_mv * normal;
        end
        for (int row = 0; row < ROWS; row++)
            for (int column = 0; column < COLUMNS; column++) begin
                standard_normal(mismatch_state, normal);
                cell_current_ua[row][column] = nominal_cell_current_ua + cell_current_sigma_ua * normal;
            end
    endtask

    task automatic seed_noise(input logic [63:0] seed);
        wait (parameters_loaded);
        noise_state = seed;
    endtask

    task automatic set_noise(input real rms);
        wait (parameters_loaded);
        noise_mv = rms;
    endtask

    // Parameter file
    string words [$];

    function automatic bit is_space(byte character);
        return character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_number(string word);
        int position = 0;
        int digits = 0;
        int exponent_digits = 0;
        if (position < word.len() && (word[position] == "+" || word[position] == "-"))
            position++;
        while (position < word.len() && is_digit(word[position])) begin
            position++;
            digits++;
        end
        if (position < word.len() && word[position] == ".") begin
            position++;
            while (position < word.len() && is_digit(word[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (position < word.len() && (word[position] == "e" || word[position] == "E")) begin
            position++;
            if (position < word.len() && (word[position] == "+" || word[position] == "-"))
                position++;
            while (position < word.len() && is_digit(word[position])) begin
                position++;
                exponent_digits++;
            end
            if (exponent_digits == 0)
                return 1'b0;
        end
        return position == word.len();
    endfunction

    task automatic split_words(input string line);
        int text_end = line.len();
        int start = -1;

        // text ends at the first #
        for (int position = line.len() - 1; position >= 0; position--)
            if (line[position] == "#")
                text_end = position;

        words.delete();
        for (int position = 0; position <= text_end; position++)
            if (position == text_end || is_space(line[position])) begin
                if (start >= 0)
                    words.push_back(line.substr(start, position - 1));
                start = -1;
            end else if (start < 0)
                start = position;
    endtask

    string parameter_names [$] = '{"corner", "vdd_v", "offset_code_mv", "calibration_shift_mv",
        "offset_mean_mv", "offset_sigma_mv", "cell_current_ua", "cell_current_sigma_ua",
        "split_per_ua_mv", "noise_mv", "clock_to_fire_ns", "fire_to_dout_rise_ns",
        "fire_to_dout_fall_ns"};

    function automatic int parameter_index(string name);
        for (int index = 0; index < parameter_names.size(); index++)
            if (name == parameter_names[index])
                return index;
        return -1;
    endfunction

    task automatic take_numbers(input string place, input string name, input int count);
        real values [CODES];
        for (int i = 0; i < count; i++) begin
            if (!is_number(words[i]))
                $fatal(1, "bukcal_model: %s: %s value %s is not a number", place, name, words[i]);
            values[i] = words[i].atoreal();
        end

        if (name == "offset_code_mv")
            for (int code = 0; code < CODES; code++)
                offset_code_mv[code] = values[code];
        else if (name == "vdd_v")                 vdd_v = values[0];
        else if (name == "calibration_shift_mv")  calibration_shift_mv = values[0];
        else if (name == "offset_mean_mv")        offset_mean_mv = values[0];
        else if (name == "offset_sigma_mv")       offset_sigma_mv = values[0];
        else if (name == "cell_current_ua")       nominal_cell_current_ua = values[0];
        else if (name == "cell_current_sigma_ua") cell_current_sigma_ua = values[0];
        else if (name == "split_per_ua_mv")       split_per_ua_mv = values[0];
        else if (name == "noise_mv")              noise_mv = values[0];
        else if (name == "clock_to_fire_ns")      clock_to_fire_ns = values[0];
        else if (name == "fire_to_dout_rise_ns")  fire_to_dout_rise_ns = values[0];
        else if (name == "fire_to_dout_fall_ns")  fire_to_dout_fall_ns = values[0];
    endtask

    task automatic load_parameters(input string path);
        logic [8 * LINE_CHARACTERS - 1:0] buffer;
        string line, name, place;
        int file, index, line_number, count;
        bit seen [$];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "bukcal_model: can't read the parameter file %s", path);
        for (int i = 0; i < parameter_names.size(); i++)
            seen.push_back(1'b0);

        // Icarus 12 reads a line only into a vector
        line_number = 0;
        while ($fgets(buffer, file) > 0) begin
            line = string'(buffer);
            line_number++;
            place = $sformatf("%s:%0d", path, line_number);
            if (line.len() >= LINE_CHARACTERS)
                $fatal(1, "bukcal_model: %s: line longer than %0d characters", place, LINE_CHARACTERS - 1);
            split_words(line);
            if (words.size() > 0) begin
                name = words.pop_front();
                index = parameter_index(name);
                if (index < 0)
                    $fatal(1, "bukcal_model: %s: unknown parameter %s", place, name);
                if (seen[index])
                    $fatal(1, "bukcal_model: %s: %s given twice", place, name);
                seen[index] = 1'b1;
                count = name == "offset_code_mv" ? CODES : 1;
                if (words.size() != count)
                    $fatal(1, "bukcal_model: %s: %s takes %0d values, not %0d", place, name, count, words.size());

                if (name == "corner")
                    corner = words[0];
                else
                    take_numbers(place, name, count);
            end
        end
        $fclose(file);

        for (int i = 0; i < parameter_names.size(); i++)
            if (!seen[i])
                $fatal(1, "bukcal_model: %s lacks %s", path, parameter_names[i]);
        if (offset_sigma_mv < 0.0 || cell_current_sigma_ua < 0.0 || noise_mv < 0.0)
            $fatal(1, "bukcal_model: %s: a sigma or the noise is negative", path);
        if (clock_to_fire_ns < 0.0 || fire_to_dout_rise_ns < 0.0 || fire_to_dout_fall_ns < 0.0)
            $fatal(1, "bukcal_model: %s: a delay is negative", path);
    endtask

    initial begin
        string path;
        logic [63:0] seed;

        if (!$value$plusargs("bukcal_params=%s", path))
            $fatal(1, "bukcal_model: no parameter file, give +bukcal_params=PATH");
        load_parameters(path);

        for (int b = 0; b < BITS; b++)
            amplifier_offset_mv[b] = 0.0;
        for (int row = 0; row < ROWS; row++)
            for (int column = 0; column < COLUMNS; column++) begin
                cell_current_ua[row][column] = nominal_cell_current_ua;
                cells[row][column] = 1'bx;
            end
        noise_state = 64'd1;
        if ($value$plusargs("bukcal_noise_seed=%d", seed))
            noise_state = seed;

        parameters_loaded = 1'b1;
        $display("bukcal_model: corner %s, vdd %.3f V, parameters from %s", corner, vdd_v, path);
    end

    // Write
    //
    // An unknown enable or address may have written, so every cell it could reach becomes unknown
    // unless it already holds the data.
    task automatic write_word(input logic enable, input logic [4:0] address, input logic [7:0] data);
        int column;
        for (int word = 0; word < 2 * ROWS; word++)
            if (enable === 1'b1 && address === word[4:0])
                for (int b = 0; b < BITS; b++)
                    cells[word[4:1]][2 * b + word[0]] = data[b];
            else if ($isunknown(address) || address === word[4:0])
                for (int b = 0; b < BITS; b++) begin
                    column = 2 * b + word[0];
                    if (cells[word[4:1]][column] !== data[b])
                        cells[word[4:1]][column] = 1'bx;
                end
    endtask

    // Read or calibration fire
    //
    // trim reaches the amplifiers' legs without passing the input latches, so each amplifier takes
    // its code at fire. An unknown mode, address, cell or code gives an unknown decision.
    task automatic fire(input logic known, input logic calibrating, input logic [4:0] address);
        logic [4:0] code;
        logic       stored;
        logic       decision;
        real        flip_mv, split_mv, noise_draw, delay_ns;
        int         row, column;

        wait (parameters_loaded);
        #(clock_to_fire_ns);

        for (int b = 0; b < BITS; b++) begin
            code = trim[5 * b +: 5];
            stored = 1'b0;
            if (known && !calibrating && !$isunknown(address)) begin
                row = address[4:1];
                column = 2 * b + address[0];
                stored = cells[row][column];
            end

            if (!known || $isunknown(code) || (!calibrating && $isunknown(address)) || $isunknown(stored))
                decision = 1'bx;
            else begin
                flip_mv = offset_code_mv[code] + amplifier_offset_mv[b]
                          + (calibrating ? calibration_shift_mv : 0.0);
                split_mv = calibrating ? 0.0
                           : (stored ? 1.0 : -1.0) * split_per_ua_mv * cell_current_ua[row][column];
                noise_draw = 0.0;
                if (noise_mv != 0.0)
                    standard_normal(noise_state, noise_draw);
                decision = split_mv + noise_mv * noise_draw > flip_mv;
            end

            if (decision !== dout[b]) begin
                if (decision === 1'b1)
                    delay_ns = fire_to_dout_rise_ns;
                else if (decision === 1'b0)
                    delay_ns = fire_to_dout_fall_ns;
                else
                    delay_ns = fire_to_dout_rise_ns < fire_to_dout_fall_ns ? fire_to_dout_rise_ns
                                                                           : fire_to_dout_fall_ns;
                dout[b] <= #(delay_ns) decision;
            end
        end
    endtask

    // Input latches, closed at the rising edge
    always @(posedge clk) begin
        latched_cen = cen;
        latched_we = we;
        latched_cal = cal;
        latched_addr = addr;
        latched_din = din;

        writing = latched_cen & latched_we & ~latched_cal;
        reading = latched_cen & ~latched_we & ~latched_cal;
        firing = reading | latched_cal;

        if (writing !== 1'b0)
            write_word(writing, latched_addr, latched_din);
        if (firing !== 1'b0)
            fork
                fire(firing === 1'b1, latched_cal === 1'b1, latched_addr);
            join_none
    end

endmodule
