"""saaflowheater: trim procedure and measurements of the constant-power heater driver."""
