import sys

from exs import cli
from exs.margin.report import main

sys.exit(cli.run("margin", main, sys.argv[1:]))
