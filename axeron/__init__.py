"""Axeron analog/mixed-signal blocks on SKY130: generators, benches, layout and sign-off."""
