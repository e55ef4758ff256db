module controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       start,
    input  logic       ready,
    input  logic [4:0] delay,
    input  logic       dout,
    output logic       inject,
    output logic       done,
    output logic       sout,
    output logic       strobe
);

  localparam int CHIP_CYCLES   = 16;
  localparam int SETTLE_CHIPS  = 32;
  localparam int DATA_CHIPS    = 254;
  localparam int SYNC_LATENCY  = 2;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    SEND,
    DRAIN,
    READOUT,
    FINISHED
  } state_t;

  state_t state;

  // dout and ready synchronisers
  logic dout_meta, dout_sync, ready_meta, ready_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dout_meta  <= 1'b0;
      dout_sync  <= 1'b0;
      ready_meta <= 1'b0;
      ready_sync <= 1'b0;
    end else begin
      dout_meta  <= dout;
      dout_sync  <= dout_meta;
      ready_meta <= ready;
      ready_sync <= ready_meta;
    end
  end

  // transmit sequencer
  logic [9:0] settle_count;
  logic [3:0] tx_cycle;
  logic [7:0] tx_chip;
  logic [6:0] tx_lfsr;

  // receive replica, lagging the transmitter by delay plus the synchroniser
  logic [5:0] rx_lag;
  logic       rx_armed;
  logic [3:0] rx_cycle;
  logic [7:0] rx_chip;
  logic [6:0] rx_lfsr;
  logic       bit_error;

  // error count and read-out
  logic [7:0] error_count;
  logic [7:0] shifter;
  logic [3:0] shift_count;

  logic tx_chip_end, tx_last_chip, sample_now, expected, mismatch;

  assign tx_chip_end  = tx_cycle == 4'(CHIP_CYCLES - 1);
  assign tx_last_chip = tx_chip == 8'(DATA_CHIPS - 1);
  assign sample_now   = rx_armed && rx_lag == 6'd0 && rx_cycle == 4'd0;

  // a one is sent high then low
  assign expected = rx_chip[0] ? ~rx_lfsr[6] : rx_lfsr[6];
  assign mismatch = dout_sync != expected;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      settle_count <= '0;
      tx_cycle     <= '0;
      tx_chip      <= '0;
      tx_lfsr      <= '1;
      inject       <= 1'b0;
      rx_lag       <= '0;
      rx_armed     <= 1'b0;
      rx_cycle     <= '0;
      rx_chip      <= '0;
      rx_lfsr      <= '1;
      bit_error    <= 1'b0;
      error_count  <= '0;
      strobe       <= 1'b0;
      shifter      <= '0;
      shift_count  <= '0;
      done         <= 1'b0;
      sout         <= 1'b0;
    end else if (!test_en) begin
      state    <= IDLE;
      inject   <= 1'b0;
      rx_armed <= 1'b0;
      strobe   <= 1'b0;
      done     <= 1'b0;
      sout     <= 1'b0;
    end else begin
      strobe <= 1'b0;

      case (state)
        IDLE, FINISHED: begin
          if (start) begin
            state        <= SETTLE;
            settle_count <= '0;
            error_count  <= '0;
            done         <= 1'b0;
            sout         <= 1'b0;
          end
        end

        // the settling wait counts only while the bias reports ready, and starts over if it drops
        SETTLE: begin
          settle_count <= ready_sync ? settle_count + 10'd1 : '0;
          if (ready_sync && settle_count == 10'(SETTLE_CHIPS * CHIP_CYCLES - 1)) begin
            state     <= SEND;
            tx_cycle  <= '0;
            tx_chip   <= '0;
            tx_lfsr   <= '1;
            inject    <= 1'b1;  // first chip of the all-ones seed
            rx_lag    <= 6'(delay) + 6'(SYNC_LATENCY - 1);
            rx_armed  <= 1'b1;
            rx_cycle  <= '0;
            rx_chip   <= '0;
            rx_lfsr   <= '1;
            bit_error <= 1'b0;
          end
        end

        SEND: begin
          tx_cycle <= tx_cycle + 4'd1;
          if (tx_chip_end) begin
            if (tx_last_chip) begin
              state  <= DRAIN;
              inject <= 1'b0;
            end else begin
              tx_chip <= tx_chip + 8'd1;
              if (tx_chip[0]) begin
                tx_lfsr <= {tx_lfsr[5:0], tx_lfsr[6] ^ tx_lfsr[5]};
                inject  <= tx_lfsr[5];
              end else begin
                inject <= ~tx_lfsr[6];
              end
            end
          end
        end

        DRAIN: begin
          if (!rx_armed) begin
            state       <= READOUT;
            shifter     <= error_count << 1;
            shift_count <= 4'd7;
            done        <= 1'b1;
            sout        <= error_count[7];
          end
        end

        READOUT: begin
          if (shift_count == 4'd0) begin
            state <= FINISHED;
            sout  <= 1'b0;
          end else begin
            shift_count <= shift_count - 4'd1;
            sout        <= shifter[7];
            shifter     <= shifter << 1;
          end
        end

        default: state <= IDLE;
      endcase

      // receive side
      if (rx_armed) begin
        if (rx_lag != 6'd0) begin
          rx_lag <= rx_lag - 6'd1;
        end else begin
          rx_cycle <= rx_cycle + 4'd1;
        end

        if (sample_now) begin
          strobe <= 1'b1;

          if (rx_chip[0]) begin
            if ((bit_error || mismatch) && error_count != 8'hff) begin
              error_count <= error_count + 8'd1;
            end
            bit_error <= 1'b0;
            rx_lfsr   <= {rx_lfsr[5:0], rx_lfsr[6] ^ rx_lfsr[5]};
          end else begin
            bit_error <= mismatch;
          end

          if (rx_chip == 8'(DATA_CHIPS - 1)) begin
            rx_armed <= 1'b0;
          end
          rx_chip <= rx_chip + 8'd1;
        end
      end
    end
  end

endmodule
