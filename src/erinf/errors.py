class ErinfError(Exception):
    """An error the command line reports in one line and exits non-zero on."""
