"""poibias: product code of the poibias bias macro (measurements, sizing tables, model fits)."""
