// wait for a condition, checked at each clock edge, at most a time
`define WAIT_UNTIL(cond, limit_ns) \
  begin \
    realtime deadline; \
    deadline = $realtime + (limit_ns); \
    while (!(cond) && $realtime < deadline) @(posedge clk); \
  end
