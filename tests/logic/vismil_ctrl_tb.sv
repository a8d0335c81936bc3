// Self-checking testbench of vismil_ctrl against a behavioural model

`timescale 1ns / 1ps

module vismil_ctrl_tb;

    localparam time HALF_PERIOD = 50ns;
    localparam time SETTLE = 10ns;
    localparam int RANDOM_FRAMES = 3000;
    localparam int MAX_BITS = 128;
    localparam logic [15:0] KEY = 16'hC35A;
    localparam logic [7:0] OFFSET_TEST = 8'h5A;
    localparam logic [7:0] QUIESCENT_TEST = 8'hA5;
    localparam logic [7:0] NORMAL = 8'h00;

    logic tclk, trst_n, tsel, tdi, bias_ok;
    wire tie, off;

    vismil_ctrl dut (
        .tclk(tclk),
        .trst_n(trst_n),
        .tsel(tsel),
        .tdi(tdi),
        .bias_ok(bias_ok),
        .tie(tie),
        .off(off)
    );

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    int seed = 1;
    string current_case = "start";
    bit checking = 0;
    bit released = 0;

    // reference model
    // The model keeps the received bits by position and counts the length without limit,
    // so it knows nothing of the RTL's shift register or saturating count.
    logic expected_tie, expected_off;
    int release_edges;
    int offset_frames = 0;
    int quiescent_frames = 0;
    int normal_frames = 0;
    int frame_length;
    logic received [0:23];

    task automatic model_reset();
        expected_tie = 1'b0;
        expected_off = 1'b0;
        release_edges = 0;
        frame_length = 0;
    endtask

    task automatic model_decode();
        logic [15:0] key;
        logic [7:0] command;
        bit accepted;

        for (int i = 0; i < 16; i++)
            key[i] = received[i];
        for (int i = 0; i < 8; i++)
            command[i] = received[16 + i];
        accepted = frame_length == 24 && key === KEY;
        expected_tie = accepted && command === OFFSET_TEST;
        expected_off = accepted && command === QUIESCENT_TEST;
        frame_length = 0;

        if (expected_tie)
            offset_frames++;
        else if (expected_off)
            quiescent_frames++;
        else
            normal_frames++;
    endtask

    // one rising tclk as the model sees it
    // Two edges after reset are taken by the synchroniser and change nothing.
    task automatic model_edge();
        if (trst_n !== 1'b1 || bias_ok !== 1'b1) begin
            model_reset();
        end else if (release_edges < 2) begin
            release_edges++;
            if (release_edges == 2)
                released = 1;
        end else if (!tsel && frame_length > 0) begin
            model_decode();
        end else begin
            if (tsel) begin
                if (frame_length < 24)
                    received[frame_length] = tdi;
                frame_length++;
            end

            // code 11 means normal mode
            if (expected_tie && expected_off) begin
                expected_tie = 1'b0;
                expected_off = 1'b0;
            end
        end
    endtask

    // output check
    task automatic check();
        if (!checking)
            return;
        checks++;
        // Icarus gives $isunknown of a concatenation as 1, so each output is tested alone.
        if (released && ($isunknown(tie) || $isunknown(off)))
            unknown_outputs++;
        if ({tie, off} !== {expected_tie, expected_off}) begin
            failures++;
            if (failures <= 20)
                $display("mismatch in %s at %0t: tie %b off %b, model %b %b", current_case, $time, tie, off,
                         expected_tie, expected_off);
        end
    endtask

    // tester
    // Pins change while tclk is low and the outputs are checked just after every rising edge.
    task automatic clock(input logic select, input logic data);
        tsel = select;
        tdi = data;
        #HALF_PERIOD tclk = 1'b1;
        model_edge();
        #SETTLE check();
        #(HALF_PERIOD - SETTLE) tclk = 1'b0;
    endtask

    task automatic idle(input int cycles);
        repeat (cycles) clock(1'b0, 1'b0);
    endtask

    task automatic send(input logic [MAX_BITS-1:0] bits, input int length);
        for (int i = 0; i < length; i++)
            clock(1'b1, bits[i]);
        clock(1'b0, 1'b0);
    endtask

    task automatic send_command(input logic [7:0] command);
        send({command, KEY}, 24);
    endtask

    // Reset pins change a quarter period after the falling edge, away from every rising edge.
    task automatic set_reset_pins(input logic trst_value, input logic bias_value);
        #(HALF_PERIOD / 2);
        trst_n = trst_value;
        bias_ok = bias_value;
        if (trst_n !== 1'b1 || bias_ok !== 1'b1)
            model_reset();
        #(SETTLE / 2) check();
    endtask

    function automatic logic [MAX_BITS-1:0] random_bits();
        logic [MAX_BITS-1:0] bits;

        for (int i = 0; i < MAX_BITS; i += 32)
            bits[i +: 32] = $random(seed);
        return bits;
    endfunction

    // directed cases
    task automatic power_up();
        current_case = "power_up";
        tclk = 1'b0;
        #(4 * HALF_PERIOD);

        // VIN up with trst_n high while the bias is still starting
        trst_n = 1'b1;
        bias_ok = 1'b0;
        tsel = 1'b0;
        tdi = 1'b0;
        model_reset();
        checking = 1;
        #SETTLE check();
        idle(3);
        send_command(OFFSET_TEST);
        send_command(QUIESCENT_TEST);
        idle(2);

        set_reset_pins(1'b1, 1'b1);
        idle(2);
        send_command(OFFSET_TEST);
        idle(2);
    endtask

    task automatic reset_cases();
        current_case = "trst_n";
        send_command(QUIESCENT_TEST);
        set_reset_pins(1'b0, 1'b1);
        idle(3);
        send_command(OFFSET_TEST);
        set_reset_pins(1'b1, 1'b1);
        idle(2);

        current_case = "bias_ok_drop";
        send_command(OFFSET_TEST);
        set_reset_pins(1'b1, 1'b0);
        idle(2);
        set_reset_pins(1'b1, 1'b1);
        idle(2);

        current_case = "frame_at_release";
        send_command(QUIESCENT_TEST);
        set_reset_pins(1'b0, 1'b1);
        idle(1);
        set_reset_pins(1'b1, 1'b1);
        send_command(OFFSET_TEST);
        idle(2);

        // one idle clock after release leaves the frame's first bit to the synchroniser
        current_case = "release_timing";
        set_reset_pins(1'b0, 1'b1);
        set_reset_pins(1'b1, 1'b1);
        idle(1);
        send_command(OFFSET_TEST);
        set_reset_pins(1'b0, 1'b1);
        set_reset_pins(1'b1, 1'b1);
        idle(1);
        send({OFFSET_TEST, KEY, 1'b1}, 25);
        set_reset_pins(1'b1, 1'b0);
        set_reset_pins(1'b1, 1'b1);
        idle(2);
        send_command(QUIESCENT_TEST);
        idle(2);

        current_case = "reset_mid_frame";
        send_command(QUIESCENT_TEST);
        for (int i = 0; i < 10; i++)
            clock(1'b1, (i < 8) ? OFFSET_TEST[i] : 1'b0);
        set_reset_pins(1'b0, 1'b1);
        set_reset_pins(1'b1, 1'b1);
        for (int i = 0; i < 30; i++)
            clock(1'b1, i[0]);
        idle(2);
    endtask

    task automatic mode_entry();
        current_case = "right_key";
        send_command(OFFSET_TEST);
        send_command(OFFSET_TEST);
        send_command(QUIESCENT_TEST);
        send_command(QUIESCENT_TEST);
        send_command(OFFSET_TEST);
        send_command(NORMAL);
        send_command(QUIESCENT_TEST);
        idle(3);

        // each frame's closing clock is followed at once by the next frame
        current_case = "back_to_back";
        for (int i = 0; i < 8; i++)
            send_command(i[0] ? QUIESCENT_TEST : OFFSET_TEST);
        idle(2);
    endtask

    task automatic wrong_keys();
        current_case = "wrong_key";
        for (int i = 0; i < 16; i++) begin
            send_command(i[0] ? OFFSET_TEST : QUIESCENT_TEST);
            send({OFFSET_TEST, KEY ^ (16'd1 << i)}, 24);
            idle(1);
        end
        send_command(OFFSET_TEST);
        send({QUIESCENT_TEST, ~KEY}, 24);
        send_command(QUIESCENT_TEST);
        send({QUIESCENT_TEST, 16'h5AC3}, 24);
        idle(2);
    endtask

    task automatic commands();
        current_case = "command";
        for (int i = 0; i < 256; i++) begin
            send_command(i[0] ? QUIESCENT_TEST : OFFSET_TEST);
            send_command(8'(i));
        end
        idle(2);
    endtask

    task automatic frame_lengths();
        logic [MAX_BITS-1:0] bits;

        // short frames, with the key and command at their start
        current_case = "short_frame";
        for (int length = 1; length < 24; length++) begin
            send_command(length[0] ? OFFSET_TEST : QUIESCENT_TEST);
            send({OFFSET_TEST, KEY}, length);
        end

        // a 16-bit key after a keyed frame, so that the shift register holds a keyed pattern
        send_command(OFFSET_TEST);
        send({8'h00, KEY}, 16);
        send_command(QUIESCENT_TEST);
        send({QUIESCENT_TEST, KEY, OFFSET_TEST, KEY}, 8);
        idle(2);

        // long frames that end in a whole keyed frame, including 56 and 88 bits,
        // which a wrapping count would read as 24
        current_case = "long_frame";
        for (int length = 25; length <= 100; length++) begin
            bits = random_bits();
            bits[length - 24 +: 24] = {length[0] ? QUIESCENT_TEST : OFFSET_TEST, KEY};
            send_command(length[0] ? OFFSET_TEST : QUIESCENT_TEST);
            send(bits, length);
        end
        idle(2);
    endtask

    task automatic exits();
        current_case = "exit";
        send_command(OFFSET_TEST);
        send_command(NORMAL);
        send_command(QUIESCENT_TEST);
        send_command(NORMAL);
        send_command(OFFSET_TEST);
        send({QUIESCENT_TEST, 16'h0000}, 24);
        send_command(QUIESCENT_TEST);
        send({OFFSET_TEST, KEY}, 23);
        send_command(OFFSET_TEST);
        send({8'hFF, QUIESCENT_TEST, KEY}, 32);
        send_command(QUIESCENT_TEST);
        send({QUIESCENT_TEST, KEY}, 1);
        idle(2);
    endtask

    // Both mode flops are set behind the logic's back, as an upset would,
    // and the next idle clock must bring back normal mode.
    task automatic upset();
        current_case = "upset";
        send_command(OFFSET_TEST);
        force dut.tie = 1'b1;
        force dut.off = 1'b1;
        #1;
        release dut.tie;
        release dut.off;
        expected_tie = 1'b1;
        expected_off = 1'b1;
        #1 check();
        idle(2);

        force dut.tie = 1'b1;
        force dut.off = 1'b1;
        #1;
        release dut.tie;
        release dut.off;
        expected_tie = 1'b1;
        expected_off = 1'b1;
        send_command(QUIESCENT_TEST);
        idle(2);
    endtask

    // random frames
    // Lengths lean on 24 and keys on the right one, so that many frames are accepted.
    // About one frame in twenty is cut by trst_n or bias_ok at a random bit.
    task automatic random_frames(input int count);
        logic [MAX_BITS-1:0] bits;
        logic [7:0] command;
        int length;
        int cut;
        int choice;

        current_case = "random";
        for (int n = 0; n < count; n++) begin
            bits = random_bits();
            choice = $dist_uniform(seed, 0, 9);
            length = (choice < 6) ? 24 : $dist_uniform(seed, 1, 70);
            choice = $dist_uniform(seed, 0, 9);
            command = (choice < 4) ? OFFSET_TEST : (choice < 8) ? QUIESCENT_TEST : bits[23:16];
            choice = $dist_uniform(seed, 0, 9);
            if (choice < 7)
                bits[15:0] = KEY;
            else if (choice < 9)
                bits[15:0] = KEY ^ (16'd1 << $dist_uniform(seed, 0, 15));
            bits[23:16] = command;

            cut = ($dist_uniform(seed, 0, 19) == 0) ? $dist_uniform(seed, 0, length - 1) : -1;
            for (int i = 0; i < length; i++) begin
                if (i == cut) begin
                    if ($dist_uniform(seed, 0, 1))
                        set_reset_pins(1'b0, 1'b1);
                    else
                        set_reset_pins(1'b1, 1'b0);
                    repeat ($dist_uniform(seed, 0, 2))
                        clock(1'b1, bits[i]);
                    set_reset_pins(1'b1, 1'b1);
                end
                clock(1'b1, bits[i]);
            end
            clock(1'b0, 1'b0);
            idle($dist_uniform(seed, 0, 3));
        end
    endtask

    initial begin
        power_up();
        reset_cases();
        mode_entry();
        wrong_keys();
        commands();
        frame_lengths();
        exits();
        upset();
        random_frames(RANDOM_FRAMES);

        $display("checked %0d cycles, frames into offset test %0d, quiescent test %0d, normal %0d",
                 checks, offset_frames, quiescent_frames, normal_frames);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
