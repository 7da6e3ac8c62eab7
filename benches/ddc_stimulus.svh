// ----------------------------------------------------------------------------
// ddc_stimulus.svh  bitstream of a mixer testbench
// ----------------------------------------------------------------------------

localparam int MAX_SAMPLES = 65536;

logic  bits [MAX_SAMPLES];
int    samples;
string bits_file;

// +bits names a file of one bit a line, +samples its length
task automatic read_stream(input string bench);
  if (!$value$plusargs("bits=%s", bits_file) || !$value$plusargs("samples=%d", samples)) begin
    $display("%s: error: +bits and +samples are required", bench);
    $finish;
  end
  if (samples < 1 || samples > MAX_SAMPLES) begin
    $display("%s: error: %0d samples", bench, samples);
    $finish;
  end
  $readmemb(bits_file, bits, 0, samples - 1);
  for (int n = 0; n < samples; n++)
    if (bits[n] !== 1'b0 && bits[n] !== 1'b1) begin
      $display("%s: error: sample %0d of %s is not a bit", bench, n, bits_file);
      $finish;
    end
endtask
