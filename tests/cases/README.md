# Test inputs

Every file here is generated: the tests in tests/ write it from analytic curves, ramps and short texts each time they run (margins_* by tests/test_margins.py, offset_* by tests/test_offset.py, readout_* by tests/test_readout.py, read_mc_* by tests/test_read_mc.py, restore_* by tests/test_restore.py, loads_* by tests/test_loads.py, runlog_* by tests/test_runlog.py, energy_* by tests/test_energy.py, flow_* by tests/test_flow.py, model_* by tests/test_model.py, kit by tests/test_spice.py, usertiming_* by tests/test_usertiming.py, yield_* by tests/test_yieldest.py), and then read it back through the measurement code. None is a simulator output, and the run logs are typed in the form that ngspice prints. They are committed so that a change to what a test writes shows in the diff; edit the test, not the file.
