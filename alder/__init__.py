"""alder_sc: SKY130 dual-supply standard-cell library flow."""
