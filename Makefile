# UPTIC jobs. The characteriser does its own scheduling; this file only names the steps.

CARGO ?= cargo
UPTIC := target/release/uptic
CORNERS := tt_025C_1v80 tt_025C_1v20

.PHONY: build lib libs test signoff report pending clean

build:
	$(CARGO) build --release --locked

# Library at the default corner of uptic.toml
lib: build
	$(UPTIC) characterize

# Libraries at every corner that signoff judges
libs: build
	$(UPTIC) characterize $(addprefix --corner ,$(CORNERS))

test: build
	$(CARGO) test --release --locked

signoff: libs
	signoff run signoff/uptic.toml

# Error histograms per arc class from the last signoff run
report: build
	$(UPTIC) report

pending: build
	$(UPTIC) pending signoff/pending

clean:
	rm -rf build
