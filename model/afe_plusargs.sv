// ----------------------------------------------------------------------------
// afe_plusargs.sv -- model parameters read from plusargs
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

package afe_plusargs;

  // A missing or garbled value stops the run, so no block ever falls back to
  // a default that no simulation produced.
  function automatic real real_arg(input string name);
    string text;
    string rest;
    real   value;
    int    count;

    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "model parameter +%s is missing", name);
    count = $sscanf(text, "%f%s", value, rest);
    if (count != 1)
      $fatal(1, "model parameter +%s=%s is not a number", name, text);
    return value;
  endfunction

  function automatic real positive_arg(input string name);
    real value;
    value = real_arg(name);
    if (!(value > 0.0))
      $fatal(1, "model parameter +%s=%g must be above zero", name, value);
    return value;
  endfunction

  function automatic int int_arg(input string name);
    real value;
    value = real_arg(name);
    if (value != $rtoi(value))
      $fatal(1, "model parameter +%s=%g is not a whole number", name, value);
    return $rtoi(value);
  endfunction

endpackage
