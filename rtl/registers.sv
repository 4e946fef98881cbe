// SPI register block

`timescale 1ns / 1ps

module registers #(
  parameter logic [7:0] ID_VALUE = 8'h5a
) (
  // SPI mode 0, sclk domain
  input  logic       sclk,
  input  logic       csn,
  input  logic       mosi,
  output logic       miso,

  input  logic       rst_n,        // asynchronous, unsynchronised
  input  logic       clk,
  input  logic       clk_rst_n,    // synchronised to clk

  // status from the clk domain
  input  logic       locked,
  input  logic       lor,
  input  logic       cal_fail,
  input  logic [3:0] state,
  input  logic [3:0] band,

  // fields in the clk domain
  output logic       restart,
  output logic       manual_band,
  output logic       helper_only,
  output logic       output_force,
  output logic [3:0] band_set,
  output logic [7:0] lock_count
);

  localparam logic [6:0] ADDRESS_CONTROL    = 7'h00;
  localparam logic [6:0] ADDRESS_BAND_SET   = 7'h01;
  localparam logic [6:0] ADDRESS_STATUS     = 7'h02;
  localparam logic [6:0] ADDRESS_BAND       = 7'h03;
  localparam logic [6:0] ADDRESS_LOCK_COUNT = 7'h04;
  localparam logic [6:0] ADDRESS_ID         = 7'h05;

  localparam logic [3:0] BAND_SET_DEFAULT   = 4'd8;
  localparam logic [7:0] LOCK_COUNT_DEFAULT = 8'd64;

  logic        frame_clear;
  logic [4:0]  bit_count;
  logic [14:0] shift;
  logic [7:0]  read_shift;
  logic        write_strobe;
  logic [6:0]  write_address;
  logic [7:0]  write_data;
  logic [6:0]  read_address;
  logic        read_frame;
  logic [7:0]  read_data;

  logic        manual_band_spi, helper_only_spi, output_force_spi, restart_toggle;
  logic [3:0]  band_set_spi;
  logic [7:0]  lock_count_spi;
  logic [10:0] status_spi;
  logic [7:0]  status_read, band_read;
  logic        restart_toggle_clk, restart_toggle_last;

  // Clear the frame while csn is high, and also under rst_n so that miso is
  // known even if csn has not yet been raised. Both inputs are asynchronous,
  // and a glitch of the OR only restarts an idle frame.
  assign frame_clear = csn || !rst_n;

  // Shift in command, address and data
  always_ff @(posedge sclk or posedge frame_clear) begin
    if (frame_clear) begin
      bit_count <= 5'd0;
      shift     <= '0;
    end else begin
      if (bit_count != 5'd16)
        bit_count <= bit_count + 5'd1;
      shift <= {shift[13:0], mosi};
    end
  end

  assign write_strobe  = (bit_count == 5'd15) && !shift[14];
  assign write_address = shift[13:7];
  assign write_data    = {shift[6:0], mosi};
  assign read_frame    = shift[7];
  assign read_address  = shift[6:0];

  // Write on the last rising edge of the frame
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) begin
      manual_band_spi  <= 1'b0;
      helper_only_spi  <= 1'b0;
      output_force_spi <= 1'b0;
      restart_toggle   <= 1'b0;
      band_set_spi     <= BAND_SET_DEFAULT;
      lock_count_spi   <= LOCK_COUNT_DEFAULT;
    end else if (write_strobe) begin
      case (write_address)
        ADDRESS_CONTROL: begin
          if (write_data[0])
            restart_toggle <= !restart_toggle;
          manual_band_spi  <= write_data[1];
          helper_only_spi  <= write_data[2];
          output_force_spi <= write_data[3];
        end
        ADDRESS_BAND_SET:   band_set_spi   <= write_data[3:0];
        ADDRESS_LOCK_COUNT: lock_count_spi <= write_data;
        default: ;
      endcase
    end
  end

  // Bring status into the sclk domain
  synchroniser #(.WIDTH(11)) u_status_sync (
    .clk   (sclk),
    .rst_n (rst_n),
    .d     ({locked, lor, cal_fail, state, band}),
    .q     (status_spi)
  );

  assign status_read = {status_spi[10:8], 1'b0, status_spi[7:4]};
  assign band_read   = {4'd0, status_spi[3:0]};

  // Select read data
  always_comb begin
    case (read_address)
      ADDRESS_CONTROL:    read_data = {4'd0, output_force_spi, helper_only_spi, manual_band_spi, 1'b0};
      ADDRESS_BAND_SET:   read_data = {4'd0, band_set_spi};
      ADDRESS_STATUS:     read_data = status_read;
      ADDRESS_BAND:       read_data = band_read;
      ADDRESS_LOCK_COUNT: read_data = lock_count_spi;
      ADDRESS_ID:         read_data = ID_VALUE;
      default:            read_data = 8'd0;
    endcase
  end

  // Shift out on falling edges so that data is stable at each rising edge
  always_ff @(negedge sclk or posedge frame_clear) begin
    if (frame_clear)
      read_shift <= '0;
    else if (bit_count == 5'd8)
      read_shift <= read_frame ? read_data : 8'd0;
    else
      read_shift <= {read_shift[6:0], 1'b0};
  end

  assign miso = read_shift[7] && !csn;

  // Bring fields into the clk domain
  synchroniser #(.WIDTH(15), .RESET_VALUE({3'b000, BAND_SET_DEFAULT, LOCK_COUNT_DEFAULT})) u_field_sync (
    .clk   (clk),
    .rst_n (clk_rst_n),
    .d     ({manual_band_spi, helper_only_spi, output_force_spi, band_set_spi, lock_count_spi}),
    .q     ({manual_band, helper_only, output_force, band_set, lock_count})
  );

  // Turn each toggle of restart into one clk pulse
  synchroniser u_restart_sync (
    .clk   (clk),
    .rst_n (clk_rst_n),
    .d     (restart_toggle),
    .q     (restart_toggle_clk)
  );

  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      restart_toggle_last <= 1'b0;
      restart             <= 1'b0;
    end else begin
      restart_toggle_last <= restart_toggle_clk;
      restart             <= restart_toggle_clk ^ restart_toggle_last;
    end
  end

endmodule
