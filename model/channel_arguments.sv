// ---------------------------------------------------------------------------
// channel_arguments.sv    run parameters of the model from plusargs
// ---------------------------------------------------------------------------

package channel_arguments;

    function automatic real real_argument(input string name, input real default_value, input logic required);
        real value;
        if ($value$plusargs({name, "=%f"}, value))
            return value;
        if (required)
            $fatal(1, "model: +%s=VALUE is missing", name);
        return default_value;
    endfunction

endpackage
