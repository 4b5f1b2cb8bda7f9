import sys

from exs.margin.report import main

sys.exit(main())
