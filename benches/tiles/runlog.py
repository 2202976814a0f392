# ============================================================================
#  runlog.py  --  where a post script finds its bench log
# ============================================================================

import os
from pathlib import Path


class LogError(Exception):
    pass


def log_path(arguments):
    """The log named on the command line, or run.log of signoff's run folder."""
    if arguments:
        return Path(arguments[0])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LogError("give the bench log as the argument, or set SIGNOFF_DIR to its run folder")
    return Path(folder) / "run.log"
