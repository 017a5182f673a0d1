set num_threads=1
