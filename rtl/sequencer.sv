// Conversion sequencer

module sequencer #(
  parameter int WAKE_CYCLES    = 6,
  parameter int READY_TIMEOUT  = 64,
  parameter int CONVERT_CYCLES = 128
) (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  input  logic continuous,
  input  logic ready,
  output logic enable,
  output logic clock_on,
  output logic run,
  output logic last_cycle,
  output logic fault
);

  typedef enum logic [1:0] {SLEEP, WAKE, CONVERT, DONE} state_t;

  state_t     state;
  logic [2:0] wake_count;
  logic [6:0] timeout_count;
  logic [6:0] cycle_count;
  logic       ready_meta, ready_sync;
  logic       start_prev;
  logic       request;

  // synchronise ready
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ready_meta <= 1'b0;
      ready_sync <= 1'b0;
    end else begin
      ready_meta <= ready;
      ready_sync <= ready_meta;
    end
  end

  // A rising start asks for one conversion, a high continuous for a series. Sleep alone reads
  // request, and start_prev follows start in every state, so a rise of start in Wake, Convert or
  // Done is dropped.
  assign request = (start && !start_prev) || continuous;

  assign last_cycle = (state == CONVERT) && (cycle_count == 7'(CONVERT_CYCLES - 1));

  // clock the analog side only once ready has been read in Wake
  // On a slowly rising vdda the clock level shifter and phase_gen cannot switch cleanly far below
  // the headroom level, so the analog clock waits for ready and then runs to the end of the sample.
  assign clock_on = enable && (ready_sync || state != WAKE);

  // step the state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= SLEEP;
      enable        <= 1'b0;
      run           <= 1'b0;
      fault         <= 1'b0;
      start_prev    <= 1'b0;
      wake_count    <= '0;
      timeout_count <= '0;
      cycle_count   <= '0;
    end else begin
      start_prev <= start;

      case (state)
        SLEEP: begin
          if (request) begin
            state         <= WAKE;
            enable        <= 1'b1;
            wake_count    <= '0;
            timeout_count <= '0;
          end
        end

        // Wake counts only cycles with ready high, and a loss of ready starts the count again.
        WAKE: begin
          if (ready_sync) begin
            timeout_count <= '0;
            if (wake_count == 3'(WAKE_CYCLES - 1)) begin
              state       <= CONVERT;
              run         <= 1'b1;
              cycle_count <= '0;
            end else begin
              wake_count <= wake_count + 3'd1;
            end
          end else begin
            wake_count <= '0;
            if (timeout_count == 7'(READY_TIMEOUT - 1)) begin
              state  <= SLEEP;
              enable <= 1'b0;
              fault  <= 1'b1;
            end else begin
              timeout_count <= timeout_count + 7'd1;
            end
          end
        end

        CONVERT: begin
          if (last_cycle) begin
            state <= DONE;
            run   <= 1'b0;
            fault <= 1'b0;
          end else begin
            cycle_count <= cycle_count + 7'd1;
          end
        end

        // Continuous mode skips to the last cycle of Wake, because the core is already up.
        DONE: begin
          if (continuous) begin
            state         <= WAKE;
            wake_count    <= 3'(WAKE_CYCLES - 1);
            timeout_count <= '0;
          end else begin
            state  <= SLEEP;
            enable <= 1'b0;
          end
        end

        default: state <= SLEEP;
      endcase
    end
  end

endmodule
