// Mode control of the T/R switch and the detector.
// The state register is the set of gate levels itself, so every output comes straight
// from a flop and no decoding glitch reaches a switch. A move between the RX, TX and test
// groups opens every switch for one cycle, holds ISOLATE for two cycles and opens every
// switch for one more cycle before the new state. A move between the two test states keeps
// the PA's load: Mrxsh opens first and Mlb closes one cycle later (or the reverse).
`timescale 1ns / 1ps

module huia_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,
    output logic       tx_on,
    output logic       txsh_on,
    output logic       rx_on,
    output logic       rxsh_on,
    output logic       lb_on,
    output logic       det_en
);

  // gate levels {tx, txsh, rx, rxsh, lb, det}
  typedef enum logic [5:0] {
    ISOLATE  = 6'b010100,
    BREAK    = 6'b000000,
    RECEIVE  = 6'b011000,
    TRANSMIT = 6'b100100,
    TEST_OFF = 6'b000101,
    TEST_ON  = 6'b000011,
    TEST_MID = 6'b000001
  } state_t;

  state_t state, state_next, wanted;
  logic dwell, dwell_next;
  logic leaving, leaving_next;

  always_comb begin
    case (mode)
      2'b00:   wanted = RECEIVE;
      2'b01:   wanted = TRANSMIT;
      2'b10:   wanted = TEST_OFF;
      default: wanted = TEST_ON;
    endcase
  end

  function automatic logic in_test(input state_t s);
    in_test = (s == TEST_OFF) || (s == TEST_ON) || (s == TEST_MID);
  endfunction

  // next state
  always_comb begin
    state_next = state;
    dwell_next = 1'b0;
    leaving_next = leaving;

    case (state)
      ISOLATE: begin
        dwell_next = 1'b1;
        if (dwell) begin
          state_next = BREAK;
          leaving_next = 1'b1;
        end
      end

      // BREAK is passed on the way into ISOLATE and again on the way out of it.
      BREAK: begin
        leaving_next = 1'b0;
        if (!leaving) state_next = ISOLATE;
        else if (in_test(wanted)) state_next = TEST_OFF;
        else state_next = wanted;
      end

      TEST_OFF, TEST_ON, TEST_MID: begin
        if (!in_test(wanted)) state_next = BREAK;
        else if (state == TEST_MID) state_next = wanted;
        else if (state != wanted) state_next = TEST_MID;
      end

      default: begin
        if (state != wanted) state_next = BREAK;
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= ISOLATE;
      dwell <= 1'b0;
      leaving <= 1'b0;
    end else begin
      state <= state_next;
      dwell <= dwell_next;
      leaving <= leaving_next;
    end
  end

  assign {tx_on, txsh_on, rx_on, rxsh_on, lb_on, det_en} = state;

endmodule
