[[corner]]
name = "tt"
params = {cwire = 1.5e-16}

[[corner]]
name = "ss"
params = {cwire = 1.5e-16}

[[corner]]
name = "ff"
params = {cwire = 1.5e-16}

[[spec]]
name = "dco_high"
figure = "dco.f_high_ghz"
min = 6.10
unit = "GHz"
about = "highest band, highest fine code (schematic)"

[[spec]]
name = "tdc_step"
figure = "tdc.step_ps"
max = 25
unit = "ps"
corners = ["ss"]
about = "TDC step before normalization (schematic)"

[[spec]]
name = "tdc_step_doubled"
figure = "tdc.step_ps"
max = 25
unit = "ps"
corners = ["ss"]
at = {cwire = 3.0e-16}
stretch = true
about = "TDC step with wire loads doubled (schematic)"

[[spec]]
name = "bandwidth"
figure = "model.bandwidth_mhz"
min = 5.6
max = 10.4
unit = "MHz"
about = "loop bandwidth after normalization (model)"

[[spec]]
name = "cold_lock"
figure = "model.coldlock_us"
max = 5.0
unit = "us"
about = "cold lock with band search and normalization to 100 ppm (model)"

[[spec]]
name = "jitter"
figure = "jitter.rj_ps"
max = 5.0
unit = "ps"
corners = ["tt"]
about = "integrated random jitter 10 kHz to 100 MHz, estimate from .noise and impulse sensitivity"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 30
unit = "mW"
corners = ["tt"]
about = "power at 6 GHz (schematic and synthesized logic)"

[[spec]]
name = "area"
figure = "flow.core_area_um2"
unit = "um2"
corners = ["tt"]
stretch = true
about = "logic core area (routed), reported only"
