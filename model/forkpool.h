// model/forkpool.h: independent runs in child processes, their results back in the serial order (kcsim's
// start-up grid, --jobs N: model/README.md "The start-up grid").
//
// fork_map(n, jobs, job) runs job(0) .. job(n-1), each returning its result as one line of text, in `jobs`
// child processes made by fork(): child c (0 <= c < jobs) runs the indices c, c + jobs, c + 2 jobs, ... in
// that order and sends each result back through its own pipe as "R index text"; the parent reads every
// pipe (poll, so no child waits on a full pipe), reaps every child (waitpid: their CPU time counts as the
// parent's children's) and returns the n results in index order: the same vector as job(0) .. job(n-1)
// called in one process, whatever the children's order of finishing. A run is deterministic (fixed seeds),
// so the figures made from the results are the serial ones to the bit. jobs <= 1 or n <= 1: the runs in this
// process, one after the other, no fork.
//
// Failures: a job that throws PoolError (a status and a message) or another std::exception (status 2) ends its
// child after sending "E index status message"; a child that dies otherwise (a signal, an exit before all its
// results, a line that is not one of the two) fails its first index without a result, status 2, naming the
// child and how it ended. fork_map then throws the PoolError of the lowest failing index: the failure a serial
// run would have met first (the serial run stops there; the children run on, their later results dropped).
// A result must not hold a newline (PoolError, status 2).
#pragma once
#include <cstddef>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

namespace kc {

struct PoolError : std::runtime_error {
    int status;
    PoolError(int st, const std::string& m) : std::runtime_error(m), status(st) {}
};

std::vector<std::string> fork_map(std::size_t n, int jobs, const std::function<std::string(std::size_t)>& job);

}  // namespace kc
