* A header whose model file does not exist
.include /nonexistent/sky130A/models_fet.spice
.temp 27
.param vdd=1.2 iref=10n
