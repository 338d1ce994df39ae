def pytest_configure(config):
    config.addinivalue_line("markers", "slow: runs the trim on the transistors")
