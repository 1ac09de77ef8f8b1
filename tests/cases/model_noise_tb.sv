`timescale 1ns / 1ps

module model_noise_tb;

    real  emf = 0.0;
    logic bias_on = 1'b0;
    logic clamp = 1'b0;
    real  outp, outn;

    algshuntvga_model model (
        .emf    (emf),
        .g1     (1'b1),
        .g0     (1'b1),
        .bias_on(bias_on),
        .boost  (1'b0),
        .clamp  (clamp),
        .outp   (outp),
        .outn   (outn)
    );

    initial begin
        real sum, square, common;
        int  samples;

        #1;
        $display("power_down_p_v = %.9g", outp);
        $display("power_down_n_v = %.9g", outn);

        // 30 time constants of bias at 3 ns
        bias_on = 1'b1;
        #100;
        sum = 0;
        square = 0;
        common = 0;
        samples = 0;
        repeat (200000) begin
            #0.001;
            sum += outp - outn;
            square += (outp - outn) * (outp - outn);
            common += (outp + outn) / 2;
            samples++;
        end
        $display("noise_rms_v = %.9g", $sqrt(square / samples - (sum / samples) ** 2));
        $display("common_v = %.9g", common / samples);

        bias_on = 1'b0;
        #0;
        $display("released_p_v = %.9g", outp);
        $display("released_n_v = %.9g", outn);
        $finish;
    end

endmodule
