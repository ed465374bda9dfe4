module registers (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        write,
  input  logic [6:0]  address,
  input  logic [15:0] write_data,
  output logic [15:0] read_data,
  output logic        start_training,
  output logic        prbs_running,
  output logic        pattern,
  output logic        start_scan,
  output logic        clear_errors,
  output logic        manual,
  output logic [6:0]  manual_offset_next,
  output logic [5:0]  manual_phase_next,
  input  logic [15:0] status,
  input  logic [6:0]  offset_code,
  input  logic [5:0]  phase_code,
  input  logic [6:0]  trim_code,
  input  logic [6:0]  threshold_up_code,
  input  logic [6:0]  threshold_down_code,
  input  logic [15:0] error_count,
  input  logic [63:0] pass_map,
  input  logic [5:0]  centre_code,
  input  logic        contour_valid,
  output logic [63:0] contour_select,
  input  logic [15:0] contour
);

  localparam logic [6:0] CONTROL        = 7'h00;
  localparam logic [6:0] STATUS         = 7'h01;
  localparam logic [6:0] OFFSET_CODE    = 7'h02;
  localparam logic [6:0] PHASE_CODE     = 7'h03;
  localparam logic [6:0] TRIM_CODE      = 7'h04;
  localparam logic [6:0] THRESHOLD_UP   = 7'h05;
  localparam logic [6:0] THRESHOLD_DOWN = 7'h06;
  localparam logic [6:0] ERROR_COUNT    = 7'h07;
  localparam logic [6:0] PASS_MAP_0     = 7'h08;
  localparam logic [6:0] PASS_MAP_1     = 7'h09;
  localparam logic [6:0] PASS_MAP_2     = 7'h0a;
  localparam logic [6:0] PASS_MAP_3     = 7'h0b;
  localparam logic [6:0] CENTRE_CODE    = 7'h0c;

  logic [6:0]  manual_offset;
  logic [5:0]  manual_phase;
  logic        write_held;
  logic [6:0]  address_held;
  logic [15:0] register_held;
  logic [15:0] register_late;
  logic [15:0] data_held;
  logic [15:0] data_written;
  logic        control_write;
  logic        offset_write;
  logic        phase_write;
  logic [15:0] register_word;

  // The bus is registered as it comes, without a reset, because the reset release holds the decoded writes below
  // in reset for the two cycles in which it fills. A write is decoded from the held bus and acts a cycle later,
  // so that nothing behind the decode compares an address.
  always_ff @(posedge clock) begin : host_bus
    write_held   <= write;
    address_held <= address;
    data_held    <= write_data;
  end

  always_ff @(posedge clock or negedge reset_n) begin : write_decode
    if (!reset_n) begin
      control_write <= 1'b0;
      offset_write  <= 1'b0;
      phase_write   <= 1'b0;
    end else begin
      control_write <= write_held && (address_held == CONTROL);
      offset_write  <= write_held && (address_held == OFFSET_CODE);
      phase_write   <= write_held && (address_held == PHASE_CODE);
    end
  end

  // the decoded write's data, a cycle after the bus
  always_ff @(posedge clock) begin : write_data_held
    data_written <= data_held;
  end

  always_ff @(posedge clock or negedge reset_n) begin : control
    if (!reset_n) begin
      start_training <= 1'b0;
      prbs_running   <= 1'b0;
      pattern        <= 1'b0;
      start_scan     <= 1'b0;
      clear_errors   <= 1'b0;
      manual         <= 1'b0;
    end else begin
      start_training <= control_write && data_written[0];
      start_scan     <= control_write && data_written[3];
      clear_errors   <= control_write && data_written[4];
      if (control_write) begin
        prbs_running <= data_written[1];
        pattern      <= data_written[2];
        manual       <= data_written[5];
      end
    end
  end

  // outside manual mode the targets follow the codes, so entering it moves nothing
  always_comb begin
    manual_offset_next = manual_offset;
    manual_phase_next  = manual_phase;
    if (!manual) begin
      manual_offset_next = offset_code;
      manual_phase_next  = phase_code;
    end else begin
      if (offset_write)
        manual_offset_next = data_written[6:0];
      if (phase_write)
        manual_phase_next = data_written[5:0];
    end
  end

  always_ff @(posedge clock or negedge reset_n) begin : manual_targets
    if (!reset_n) begin
      manual_offset <= 7'd64;
      manual_phase  <= '0;
    end else begin
      manual_offset <= manual_offset_next;
      manual_phase  <= manual_phase_next;
    end
  end

  // A read takes four registers: the address, then the contour word's select and the other registers' word, then
  // the contour's group of eight words, then the word for the port. The host therefore takes the word at the
  // fourth rising edge after the one that takes its address. A contour word is selected only while the contour
  // is valid, and no scan writes it then, so a read never returns a mix of two words.
  always_comb begin
    register_word = '0;
    case (address_held)
      CONTROL:        register_word = {10'd0, manual, 2'd0, pattern, prbs_running, 1'b0};
      STATUS:         register_word = status;
      OFFSET_CODE:    register_word = {9'd0, offset_code};
      PHASE_CODE:     register_word = {10'd0, phase_code};
      TRIM_CODE:      register_word = {9'd0, trim_code};
      THRESHOLD_UP:   register_word = {9'd0, threshold_up_code};
      THRESHOLD_DOWN: register_word = {9'd0, threshold_down_code};
      ERROR_COUNT:    register_word = error_count;
      PASS_MAP_0:     register_word = pass_map[15:0];
      PASS_MAP_1:     register_word = pass_map[31:16];
      PASS_MAP_2:     register_word = pass_map[47:32];
      PASS_MAP_3:     register_word = pass_map[63:48];
      CENTRE_CODE:    register_word = {10'd0, centre_code};
      default:        register_word = 16'd0;
    endcase
  end

  always_ff @(posedge clock) begin : read_select
    register_held <= register_word;
    register_late <= register_held;
    for (int p = 0; p < 64; p++)
      contour_select[p] <= contour_valid && address_held[6] && (address_held[5:0] == 6'(p));
  end

  always_ff @(posedge clock or negedge reset_n) begin : read_port
    if (!reset_n)
      read_data <= '0;
    else
      read_data <= register_late | contour;
  end

endmodule
