"""python -m sentrim: the command line of sentrim.cli."""

from sentrim.cli import main

raise SystemExit(main())
