* Cost of the transient just run: timepoints, accepted and rejected, Newton iterations and CPU
rusage tranpoints accept rejected traniter trantime
