# Model targets outside CI

.PHONY: tuning

# Run the line bench at tt, ss and ff and draw the delay against code into doc/tuning-curves.png
tuning: setup
	$(PY) model/tuning.py

# Draw the relock transient of the loop bench's last typical-corner run into doc/lock-transient.png
LOOP_RUN ?= build/signoff/cosal.sim.loop/spec/loop/tt
.PHONY: lock-transient
lock-transient: setup
	$(PY) model/lock_transient.py $(LOOP_RUN) --corner tt

# Draw the phase noise by source of a model bench run into doc/phase-noise.png
NOISE_RUN ?= build/noise-ss/spec/model/ss
.PHONY: phase-noise
phase-noise: setup
	$(PY) model/phase_noise.py $(NOISE_RUN)/noise.json --out doc/phase-noise.png
