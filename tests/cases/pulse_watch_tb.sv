// Known pulses for the model bench's pulse watch: the widest watched one is a 1.3 ns DN pulse.
`timescale 1ns/1fs
module pulse_watch_tb;
  logic   up = 0, dn = 0, watching = 0;
  real    widest_ns;
  longint pulses;

  hydex_pulse_watch watch (.up(up), .dn(dn), .watching(watching), .widest_ns(widest_ns), .pulses(pulses));

  // UP and DN rise at their own times in an 8 ns cycle, and both clear RESET_NS after the later
  task automatic cycle(real up_at, real dn_at, real reset_ns);
    real later;
    later = (up_at > dn_at) ? up_at : dn_at;
    fork
      begin #(up_at) up = 1; end
      begin #(dn_at) dn = 1; end
    join
    #(reset_ns);
    up = 0;
    dn = 0;
    #(8.0 - later - reset_ns);
  endtask

  initial begin
    watching = 0;
    cycle(0.0, 3.0, 0.4);   // 3.4 ns, not watched
    watching = 1;
    cycle(0.0, 0.5, 0.4);   // UP first, 0.9 ns
    cycle(0.9, 0.0, 0.4);   // DN first, 1.3 ns
    cycle(0.2, 0.2, 0.4);   // together, 0.4 ns
    watching = 0;
    cycle(2.0, 0.0, 0.4);   // 2.4 ns, not watched
    $display("WIDEST %0.4f PULSES %0d", widest_ns, pulses);
    $finish;
  end
endmodule
