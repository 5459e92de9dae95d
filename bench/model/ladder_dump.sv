// Ladder transfer of the real-number model

`timescale 1ns / 1ps
`default_nettype none

module ladder_dump;

    real        vin = 0.0;
    logic [9:0] code = '0;
    logic       comp_q;
    logic       comp_done;

    analog_model model (
        .vin(vin),
        .code(code),
        .track(1'b1),
        .az_out(1'b0),
        .az_dump(1'b0),
        .strobe(1'b1),
        .comp_q(comp_q),
        .comp_done(comp_done)
    );

    // Write the model's ladder current at every code
    initial begin
        string path;
        int fd;

        if (!$value$plusargs("out=%s", path))
            $fatal(1, "ladder_dump: no +out=FILE given");
        #1;
        fd = $fopen(path, "w");
        if (fd == 0)
            $fatal(1, "ladder_dump: cannot write %s", path);
        for (int value = 0; value < 1024; value++)
            $fdisplay(fd, "%0d %.9e", value, model.ladder_current(value));
        $fclose(fd);
        $display("ladder_dump: wrote 1024 codes to %s", path);
        $finish;
    end

endmodule

`default_nettype wire
