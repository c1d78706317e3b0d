from latchmargin.cli import main

raise SystemExit(main())
