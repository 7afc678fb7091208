===============
Design failures
===============

Each failure met while the stage was built is kept here with its cause and the
fix that followed. Runs are named by bench and corner.

