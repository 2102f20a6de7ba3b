// ---------------------------------------------------------------------------
// dither_levels.sv    comparator threshold of every dither code
// ---------------------------------------------------------------------------

module dither_levels #(
    parameter int CODES  = 256,
    parameter int POINTS = 16
) (
    input  logic [7:0] code,
    output real        threshold_volts,
    output real        full_scale_volts,
    output real        lsb_volts
);

    real dac_level       [CODES];
    real table_threshold [POINTS];
    int  table_code      [POINTS];
    real threshold       [CODES];

    // -----------------------------------------------------------------------
    // Tables from the block runs
    // -----------------------------------------------------------------------
    // dac_levels holds "code level_v" for all 256 static levels;
    // threshold_table holds "code threshold_v" for the clocked codes, in
    // rising code order, both in the plane of the IF input.
    function automatic string path_of(input string name);
        string path;
        if (!$value$plusargs({name, "=%s"}, path))
            $fatal(1, "model: +%s=FILE is missing", name);
        return path;
    endfunction

    task automatic read_dac_levels(input string path);
        int  handle;
        int  entry;
        real level;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "model: cannot open %s", path);
        for (int index = 0; index < CODES; index++) begin
            if ($fscanf(handle, "%d %f\n", entry, level) != 2 || entry != index)
                $fatal(1, "model: %s line %0d is not code %0d and a level", path, index + 1, index);
            dac_level[index] = level;
        end
        $fclose(handle);
    endtask

    task automatic read_threshold_table(input string path);
        int  handle;
        int  entry;
        real level;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "model: cannot open %s", path);
        for (int index = 0; index < POINTS; index++) begin
            if ($fscanf(handle, "%d %f\n", entry, level) != 2 || entry < 0 || entry >= CODES
                || (index > 0 && entry <= table_code[index - 1]))
                $fatal(1, "model: %s line %0d is not a rising code and a threshold", path, index + 1);
            table_code[index]      = entry;
            table_threshold[index] = level;
        end
        $fclose(handle);
        if (table_code[0] != 0 || table_code[POINTS - 1] != CODES - 1)
            $fatal(1, "model: %s must span codes 0 to %0d", path, CODES - 1);
    endtask

    // -----------------------------------------------------------------------
    // Threshold of every code
    // -----------------------------------------------------------------------
    // threshold(c) = g L(c) + o + r(c): the DAC's static levels L carry the
    // ladder's DNL, a line fitted to the clocked table carries the
    // comparator's gain and offset, and r, the table's residual from that
    // line interpolated between its codes, carries its dynamic INL.
    initial begin
        real sum_level;
        real sum_threshold;
        real sum_product;
        real sum_square;
        real slope;
        real intercept;
        real residual [POINTS];
        real fraction;
        int  segment;

        read_dac_levels(path_of("dac_levels"));
        read_threshold_table(path_of("threshold_table"));

        sum_level     = 0.0;
        sum_threshold = 0.0;
        sum_product   = 0.0;
        sum_square    = 0.0;
        for (int index = 0; index < POINTS; index++) begin
            sum_level     += dac_level[table_code[index]];
            sum_threshold += table_threshold[index];
            sum_product   += dac_level[table_code[index]] * table_threshold[index];
            sum_square    += dac_level[table_code[index]] * dac_level[table_code[index]];
        end
        slope     = (POINTS * sum_product - sum_level * sum_threshold)
                    / (POINTS * sum_square - sum_level * sum_level);
        intercept = (sum_threshold - slope * sum_level) / POINTS;
        for (int index = 0; index < POINTS; index++)
            residual[index] = table_threshold[index] - slope * dac_level[table_code[index]] - intercept;

        segment = 0;
        for (int index = 0; index < CODES; index++) begin
            while (segment < POINTS - 2 && index > table_code[segment + 1])
                segment++;
            fraction = real'(index - table_code[segment])
                       / real'(table_code[segment + 1] - table_code[segment]);
            threshold[index] = slope * dac_level[index] + intercept
                               + residual[segment] + fraction * (residual[segment + 1] - residual[segment]);
        end

        full_scale_volts = (threshold[0] - threshold[CODES - 1]) / 2.0 * real'(CODES) / real'(CODES - 1);
        lsb_volts        = 2.0 * full_scale_volts / real'(CODES);
    end

    assign threshold_volts = threshold[code];

endmodule
