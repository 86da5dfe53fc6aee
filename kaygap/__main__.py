from kaygap.cli import main

raise SystemExit(main())
