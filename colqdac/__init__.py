"""colqdac: code generation and measurements for the resistive charge DAC."""
