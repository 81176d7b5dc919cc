// jetrelock_regs: the register block.
//
// An 8-bit register port, synchronous to the rising edge of clk like the loop filter: a write
// when reg_en && reg_we, a read when reg_en && !reg_we (reg_rdata is registered and valid
// after the next rising edge). Reset loads every register from the top's parameters, so
// presets and gains are set per build without editing RTL.
//
//  addr  name         access  bits
//   0    CTRL         rw      [0] loop_en  [1] gear_en  [2] cal_en  [3] trim_en
//   1    CMD          w       [0] load presets  [1] clear lol  [2] calibrate  (strobes;
//                             reads 0; a write here changes no other register; a calibrate
//                             outside RUN, standby and cal_fail is held by jetrelock_seq
//                             until the sequencer reaches one of them)
//   2    BAND_PRE     rw      [2:0] band preset
//   3    FINE_PRE     rw      [7:0] fine-code (integrator) preset
//   4    NSEL         rw      [1:0] feedback counter select: 00 /4, 01 /5, 10 /6 (11 -> 10)
//   5    KP_ACQ       rw      [7:0] low byte of the 12-bit acquisition proportional gain
//   6    KI_ACQ       rw      [7:0] low byte of the acquisition integral gain
//   7    KP_TRK       rw      [7:0] low byte of the tracking proportional gain
//   8    KI_TRK       rw      [7:0] low byte of the tracking integral gain
//   9    GAIN_HI_ACQ  rw      [3:0] KP_ACQ[11:8]  [7:4] KI_ACQ[11:8]
//  10    GAIN_HI_TRK  rw      [3:0] KP_TRK[11:8]  [7:4] KI_TRK[11:8]
//  11    STATUS       ro      [0] lock [1] lol [2] cal_fail [3] standby [4] trk
//                             [7:5] sequencer state (jetrelock_seq: 0 run, 1 bias and ring
//                             start, 2 band search, 3 trim, 4 standby, 5 wake, 6 cal_fail)
//  12    FINE         ro      present fine code
//  13    BAND         ro      present band
//  14    INT          ro      integer part of the integrator
//  15    DTRIM        ro      the gain trim's count D (jetrelock_seq)
// Gain scales: jetrelock_lf. Each byte takes effect when written: as it is where no trim has
// scaled the gains (or with trim_en = 0), else times the last trim's ratio R / 256
// (jetrelock_seq recomputes the four gains in use from the registers within 5 cycles of a
// gain write, gain_wr). A running loop may see a few cycles of a mixed value: write gains with
// the loop held, CTRL loop_en = 0, or accept it. trim_en = 0 takes the registers as they are
// at once, trim_en = 1 the trimmed values again.
module jetrelock_regs #(
    parameter logic [2:0]  BAND_PRESET = 3'd4,
    parameter logic [7:0]  FINE_PRESET = 8'd136,
    parameter logic [11:0] KP_ACQ      = 12'd0,
    parameter logic [11:0] KI_ACQ      = 12'd0,
    parameter logic [11:0] KP_TRK      = 12'd0,
    parameter logic [11:0] KI_TRK      = 12'd0,
    parameter logic [1:0]  NSEL_PRESET = 2'b01,
    parameter bit          GEAR_EN     = 1'b1,
    parameter bit          CAL_EN      = 1'b1,
    parameter bit          TRIM_EN     = 1'b1
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_en,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,
    // register values
    output logic        loop_en,
    output logic        gear_en,
    output logic        cal_en,
    output logic        trim_en,
    output logic        load,
    output logic        lol_clr,
    output logic        cal_req,
    output logic        gain_wr,      // a gain byte was written (the cycle after the write)
    output logic [2:0]  band_pre,
    output logic [7:0]  fine_pre,
    output logic [11:0] kp_acq,
    output logic [11:0] ki_acq,
    output logic [11:0] kp_trk,
    output logic [11:0] ki_trk,
    output logic [1:0]  nsel,
    // status for readback
    input  logic [7:0]  status,
    input  logic [7:0]  d_meas,
    input  logic [7:0]  fine_code,
    input  logic [2:0]  band,
    input  logic [7:0]  int_code
);
    logic wr, rd;
    assign wr = reg_en && reg_we;
    assign rd = reg_en && !reg_we;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            loop_en  <= 1'b1;
            gear_en  <= GEAR_EN;
            cal_en   <= CAL_EN;
            trim_en  <= TRIM_EN;
            load     <= 1'b0;
            lol_clr  <= 1'b0;
            cal_req  <= 1'b0;
            gain_wr  <= 1'b0;
            band_pre <= BAND_PRESET;
            fine_pre <= FINE_PRESET;
            kp_acq   <= KP_ACQ;
            ki_acq   <= KI_ACQ;
            kp_trk   <= KP_TRK;
            ki_trk   <= KI_TRK;
            nsel     <= NSEL_PRESET;
        end else begin
            load    <= wr && reg_addr == 4'd1 && reg_wdata[0];
            lol_clr <= wr && reg_addr == 4'd1 && reg_wdata[1];
            cal_req <= wr && reg_addr == 4'd1 && reg_wdata[2];
            gain_wr <= wr && reg_addr >= 4'd5 && reg_addr <= 4'd10;
            if (wr) begin
                case (reg_addr)
                    4'd0:  begin
                        loop_en <= reg_wdata[0]; gear_en <= reg_wdata[1];
                        cal_en  <= reg_wdata[2]; trim_en <= reg_wdata[3];
                    end
                    4'd2:  band_pre <= reg_wdata[2:0];
                    4'd3:  fine_pre <= reg_wdata;
                    4'd4:  nsel     <= (reg_wdata[1:0] == 2'b11) ? 2'b10 : reg_wdata[1:0];
                    4'd5:  kp_acq[7:0] <= reg_wdata;
                    4'd6:  ki_acq[7:0] <= reg_wdata;
                    4'd7:  kp_trk[7:0] <= reg_wdata;
                    4'd8:  ki_trk[7:0] <= reg_wdata;
                    4'd9:  begin kp_acq[11:8] <= reg_wdata[3:0]; ki_acq[11:8] <= reg_wdata[7:4]; end
                    4'd10: begin kp_trk[11:8] <= reg_wdata[3:0]; ki_trk[11:8] <= reg_wdata[7:4]; end
                    default: ;
                endcase
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reg_rdata <= '0;
        else if (rd) begin
            case (reg_addr)
                4'd0:    reg_rdata <= {4'd0, trim_en, cal_en, gear_en, loop_en};
                4'd2:    reg_rdata <= {5'd0, band_pre};
                4'd3:    reg_rdata <= fine_pre;
                4'd4:    reg_rdata <= {6'd0, nsel};
                4'd5:    reg_rdata <= kp_acq[7:0];
                4'd6:    reg_rdata <= ki_acq[7:0];
                4'd7:    reg_rdata <= kp_trk[7:0];
                4'd8:    reg_rdata <= ki_trk[7:0];
                4'd9:    reg_rdata <= {ki_acq[11:8], kp_acq[11:8]};
                4'd10:   reg_rdata <= {ki_trk[11:8], kp_trk[11:8]};
                4'd11:   reg_rdata <= status;
                4'd12:   reg_rdata <= fine_code;
                4'd13:   reg_rdata <= {5'd0, band};
                4'd14:   reg_rdata <= int_code;
                4'd15:   reg_rdata <= d_meas;
                default: reg_rdata <= 8'd0;
            endcase
        end
    end
endmodule
