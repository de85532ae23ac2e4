# HIPRIM supply ripple monitor
PYTHON ?= python3
CORNER ?= tt
export MPLCONFIGDIR := $(CURDIR)/build/mpl

.PHONY: setup demo test pytest signoff clean

# Install the Python packages the model, the reading and the plots import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Whole macro at tt: 40 mV pp at the centre, set time and a plot
demo: setup
	benches/blocks/run $(CORNER) benches/demo.sp build/demo/$(CORNER)
	$(PYTHON) scripts/plot_demo.py build/demo/$(CORNER)/demo.txt doc/demo_tt.png

# Python tests, then the whole sign-off run
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/hiprim.toml

clean:
	rm -rf build
