# SPDX-License-Identifier: Apache-2.0
"""Post-processing of the channel's ngspice benches."""
