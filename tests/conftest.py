# Test markers


def pytest_configure(config):
    config.addinivalue_line("markers", "built: needs the layout written by make layout")
