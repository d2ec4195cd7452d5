// model/forkpool.cpp: fork_map (forkpool.h).
#include "forkpool.h"

#include <poll.h>
#include <sys/types.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <limits>

namespace kc {

namespace {

std::string one_line(std::string s) {
    for (char& c : s)
        if (c == '\n' || c == '\r') c = ' ';
    return s;
}

// job(i) as the pool sees it: a PoolError for any failure, a result without a newline
std::string run_one(const std::function<std::string(std::size_t)>& job, std::size_t i) {
    std::string r;
    try {
        r = job(i);
    } catch (const PoolError&) {
        throw;
    } catch (const std::exception& e) {
        throw PoolError(2, e.what());
    }
    if (r.find('\n') != std::string::npos || r.find('\r') != std::string::npos)
        throw PoolError(2, "pool: the result of run " + std::to_string(i) + " holds a newline");
    return r;
}

bool write_all(int fd, const std::string& s) {
    std::size_t off = 0;
    while (off < s.size()) {
        const ssize_t w = ::write(fd, s.data() + off, s.size() - off);
        if (w < 0) {
            if (errno == EINTR) continue;
            return false;
        }
        off += static_cast<std::size_t>(w);
    }
    return true;
}

// the child's side: its indices in order, each result or the first failure down the pipe, then _exit
[[noreturn]] void child_main(int fd, std::size_t first, std::size_t step, std::size_t n,
                             const std::function<std::string(std::size_t)>& job) {
    for (std::size_t i = first; i < n; i += step) {
        std::string line;
        int status = 0;
        try {
            line = "R " + std::to_string(i) + " " + run_one(job, i) + "\n";
        } catch (const PoolError& e) {
            status = e.status == 0 ? 2 : e.status;
            line = "E " + std::to_string(i) + " " + std::to_string(status) + " " + one_line(e.what()) + "\n";
        }
        if (!write_all(fd, line)) ::_exit(2);
        if (status != 0) {
            ::close(fd);
            ::_exit(status);
        }
    }
    ::close(fd);
    ::_exit(0);
}

bool parse_index(const std::string& s, std::size_t& pos, std::size_t& v) {
    const std::size_t b = pos;
    v = 0;
    while (pos < s.size() && s[pos] >= '0' && s[pos] <= '9') {
        v = v * 10 + static_cast<std::size_t>(s[pos] - '0');
        ++pos;
    }
    return pos > b;
}

}  // namespace

std::vector<std::string> fork_map(std::size_t n, int jobs, const std::function<std::string(std::size_t)>& job) {
    std::vector<std::string> out;
    if (jobs <= 1 || n <= 1) {
        out.reserve(n);
        for (std::size_t i = 0; i < n; ++i) out.push_back(run_one(job, i));
        return out;
    }
    const std::size_t nc = std::min<std::size_t>(static_cast<std::size_t>(jobs), n);
    std::fflush(nullptr);  // nothing buffered is written twice by the children
    std::vector<pid_t> pid(nc, -1);
    std::vector<int> fd(nc, -1);
    std::vector<std::string> buf(nc);
    std::string start_error;
    for (std::size_t c = 0; c < nc; ++c) {
        int p[2];
        if (::pipe(p) != 0) {
            start_error = std::string("pool: pipe: ") + std::strerror(errno);
            break;
        }
        const pid_t k = ::fork();
        if (k < 0) {
            start_error = std::string("pool: fork: ") + std::strerror(errno);
            ::close(p[0]);
            ::close(p[1]);
            break;
        }
        if (k == 0) {
            ::close(p[0]);
            for (std::size_t j = 0; j < c; ++j)
                if (fd[j] >= 0) ::close(fd[j]);
            child_main(p[1], c, nc, n, job);
        }
        ::close(p[1]);
        pid[c] = k;
        fd[c] = p[0];
    }
    // read every pipe to its end
    for (;;) {
        std::vector<pollfd> pf;
        std::vector<std::size_t> who;
        for (std::size_t c = 0; c < nc; ++c)
            if (fd[c] >= 0) {
                pf.push_back({fd[c], POLLIN, 0});
                who.push_back(c);
            }
        if (pf.empty()) break;
        if (::poll(pf.data(), pf.size(), -1) < 0) {
            if (errno == EINTR) continue;
            start_error = std::string("pool: poll: ") + std::strerror(errno);
            for (std::size_t c = 0; c < nc; ++c)
                if (fd[c] >= 0) { ::close(fd[c]); fd[c] = -1; }
            break;
        }
        for (std::size_t q = 0; q < pf.size(); ++q) {
            if (!(pf[q].revents & (POLLIN | POLLHUP | POLLERR))) continue;
            const std::size_t c = who[q];
            char b[4096];
            const ssize_t r = ::read(fd[c], b, sizeof b);
            if (r < 0 && errno == EINTR) continue;
            if (r <= 0) {
                ::close(fd[c]);
                fd[c] = -1;
            } else {
                buf[c].append(b, static_cast<std::size_t>(r));
            }
        }
    }
    std::vector<int> wstatus(nc, 0);
    for (std::size_t c = 0; c < nc; ++c) {
        if (pid[c] < 0) continue;
        while (::waitpid(pid[c], &wstatus[c], 0) < 0 && errno == EINTR) {
        }
    }
    if (!start_error.empty()) throw PoolError(2, start_error);

    out.assign(n, std::string());
    std::size_t fail_at = std::numeric_limits<std::size_t>::max();
    PoolError fail_err(0, "");
    auto failure = [&](std::size_t i, int st, const std::string& m) {
        if (i < fail_at) {
            fail_at = i;
            fail_err = PoolError(st, m);
        }
    };
    for (std::size_t c = 0; c < nc; ++c) {
        const int ws = wstatus[c];
        const std::string how = WIFSIGNALED(ws) ? "was killed by signal " + std::to_string(WTERMSIG(ws))
                                                : "exited with status " + std::to_string(WEXITSTATUS(ws));
        std::size_t expect = c;  // the next index this child owes
        bool stopped = false;
        std::size_t pos = 0;
        const std::string& s = buf[c];
        while (!stopped && pos < s.size() && expect < n) {
            const std::size_t nl = s.find('\n', pos);
            if (nl == std::string::npos) break;  // a line without its end: garbled, below
            const std::string line = s.substr(pos, nl - pos);
            pos = nl + 1;
            std::size_t p = 2, idx = 0;
            if (line.size() < 3 || (line[0] != 'R' && line[0] != 'E') || line[1] != ' ' || !parse_index(line, p, idx) ||
                idx != expect || p >= line.size() || line[p] != ' ') {
                failure(expect, 2, "pool: child " + std::to_string(c) + " (" + how + ") sent a garbled line for run " +
                                       std::to_string(expect) + ": '" + line.substr(0, 80) + "'");
                stopped = true;
                break;
            }
            if (line[0] == 'R') {
                out[idx] = line.substr(p + 1);
                expect += nc;
                continue;
            }
            std::size_t q = p + 1, st = 0;
            if (!parse_index(line, q, st) || q >= line.size() || line[q] != ' ') {
                failure(expect, 2, "pool: child " + std::to_string(c) + " sent a garbled failure for run " +
                                       std::to_string(expect) + ": '" + line.substr(0, 80) + "'");
            } else {
                failure(expect, static_cast<int>(st), line.substr(q + 1));
            }
            stopped = true;
        }
        if (stopped) continue;
        if (expect < n)
            failure(expect, 2, "pool: child " + std::to_string(c) + " " + how + " before the result of run " +
                                   std::to_string(expect));
        else if (pos != s.size())
            failure(n, 2, "pool: child " + std::to_string(c) + " sent more than its results");
        else if (!(WIFEXITED(ws) && WEXITSTATUS(ws) == 0))
            failure(n, 2, "pool: child " + std::to_string(c) + " " + how + " after its results");
    }
    if (fail_at != std::numeric_limits<std::size_t>::max()) throw fail_err;
    return out;
}

}  // namespace kc
